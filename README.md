# sylrosc

sylrosc is a trimmed 4.00 MHz, 5 uA clock macro for a microcontroller's always-on domain, on
SKY130. A 13-stage Schmitt-trigger ring runs from its own capless LDO. A 6-bit trim code picks the
LDO's feedback tap, and so the ring's rail and its frequency, and a level shifter gives CLK at
1.8 V. The ring's stage is characterised by small-signal (AC) benches that predict the frequency
before any transient, and that prediction sets the trim ladder's taps (`doc/characterisation.md`).

The ring and the level shifter are drawn (`layout/`), clean in DRC and matched in LVS, and every
transistor row of the specification runs on them as Magic extracts them. The LDO, the ladder and
the power-on reset are schematics carrying estimated wire loads. The trim logic (`rtl/`, SystemVerilog) finds the code
at boot; it has its own testbench (`tb/`), goes through the kit's stock OpenROAD flow (`flow/`),
and runs in ngspice through d_cosim against the Verilog-A model (`model/`). The datasheet
(`doc/datasheet.md`) is written for the integrator. What is not met stands in `signoff/pending`,
and nothing is signed off until a sign-off run ends SIGNOFF PASS.

## Block diagram

```
 VDD 1.62-1.98 V ---+--------------------------+----------------------------+
                    |                          |                            |
 VREF 0.60 V -->+---+----------------+  rail   |  +-----------------+  y   +-+-------------+
 IBIAS 100 nA ->| sylrosc_ldo        +---------+->| sylrosc_ring    +----->| sylrosc_ls    +--> CLK
 EN ----------->| 5T OTA, PMOS pass, |   rdy      | 13 x            |  EN->| rail -> VDD,  |    (20 fF)
                | Cc+Rz, Cout (MIM), +----------->| sylrosc_stage,  |      | cross-coupled |
                | ready detector     +---+ (run)  | run clamp       |  +-->| ready gate    |
                +---------+----------+   |        +-----------------+  |   +---------------+
                          ^ fb           +-----------------------------+ ready (VDD domain)
                +---------+----------+
 TRIM[5:0] ---->| sylrosc_ladder     |  res_high_po string, 64 taps, 6-level TG tree
                +--------------------+
 VDD, IBIAS --> sylrosc_por: pok high once VDD is valid; until then the LDO and the CLK gate take EN as low
 ready (VDD domain) is the macro's READY pin; the CLK gate's state goes back to the LDO, which stays on until it has closed
```

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.62-1.98 V | the only supply |
| VREF | input | 0.60 V | reference, drives gates only |
| IBIAS | input | 100 nA | bias current into the macro, counted in the supply current |
| EN | input | VDD logic | high runs the macro; low turns the LDO off, discharges the rail, clamps the ring and holds CLK low. Until VDD is valid the macro takes EN as low, so EN may be tied high |
| TRIM5..TRIM0 | input | VDD logic | trim code, 0 the lowest rail (slowest), 63 the highest (fastest) |
| CLK | output | VDD logic | 4.00 MHz at the trimmed code into 20 fF, low until the ring runs; its gate opens and closes only while CLK is low |
| READY | output | VDD logic | high once the ring runs on a settled rail; low while EN is low or VDD is below the power-on threshold. The trim logic takes it low as EN low |

<!-- RESULTS -->
## Results

From the whole sign-off runs of every configuration in `signoff/`, on a clean clone (CI). The tool's last line decides each verdict. "extracted" marks a figure simulated on the drawn ring and level shifter as Magic extracts them (with the LDO and ladder as schematics carrying estimated wire loads), "schematic" one on schematics alone. Written by `python3 -m sylrosc.readme` from each run's `spec/table.md`, `spec/values.csv` and `report.json`.

### sylrosc_ring

`signoff run signoff/sylrosc_ring.toml` of commit b758064, finished 2026-12-25 21:26 UTC: verdict PASS.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| switched capacitance C = I/(f vrail) of the extracted ring, from a single edge | at most 0.79 | 0.50533 | pF | ff_hot | 0.35991 | 0.50533 | met |
| drawn area of the ring with its stages, dummies, clamp and run inverter | at most 2500 | 532.49 | um2 | the bounding box of sylrosc_ring | 532.49 | 532.49 | met |

Each corner's figures, with the netlist each was simulated on:

| row | netlist | unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| ring_cap | extracted | pF | 0.4103 | 0.3599 | 0.5053 |
| ring_area | extracted | um2 | - | - | - |

### sylrosc_ls

`signoff run signoff/sylrosc_ls.toml` of commit b758064, finished 2026-12-25 21:26 UTC: verdict PASS.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CLK duty cycle over 8 cycles, driven by ring stages on the rail | at least 40, at most 60 | 48.302 | % | fs_cold | 48.302 | 50.188 | met |
| CLK duty cycle with fixed-seed mismatch samples at fs_cold | at least 40, at most 60 | 47.323 | % | fs_cold sample 2 | 47.323 | 49.612 | met |
| pull-down current over load current with x at VDD/2 and the load fully on | at least 3 | 5.3007 | x | fs_cold | 5.3007 | 55.736 | met |
| pull-down over load with fixed-seed mismatch samples at fs_cold | at least 3 | 4.846 | x | fs_cold sample 4 | 4.846 | 5.8596 | met |
| drawn area of the level shifter | at most 400 | 214.03 | um2 | the bounding box of sylrosc_ls | 214.03 | 214.03 | met |

Each corner's figures, with the netlist each was simulated on:

| row | netlist | unit | tt | fs_cold | ff_hot |
|---|---|---|---|---|---|
| ls_duty | extracted | % | 50.02 | 48.3 | 50.19 |
| ls_duty_mismatch | extracted | % | - | 47.32 to 49.61 (20 samples) | - |
| ls_strength | extracted | x | 35.33 | 5.301 | 55.74 |
| ls_strength_mismatch | extracted | x | - | 4.846 to 5.86 (20 samples) | - |
| ls_area | extracted | um2 | - | - | - |

### sylrosc

`signoff run signoff/sylrosc.toml` of commit b758064, finished 2026-12-25 23:29 UTC: verdict PASS.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 4.00 MHz within 1.5% at the best trim code, 27 C, 1.8 V | at least 3.94, at most 4.06 | 3.9722 | MHz | sf_cold temp=27 vdd=1.8 | 3.9722 | 4.0227 | met on the schematic |
| frequency change over 1.62 to 1.98 V at the held code, worst of 0, 27 and 70 C | at most 1 | 0.15503 | % | ss_cold | 0.065142 | 0.15503 | met on the schematic |
| largest departure from the 27 C frequency over 0 to 70 C at the held code, worst of 1.62, 1.8 and 1.98 V | at most 10 | 3.8122 | % | sf_cold | 0.48757 | 3.8122 | met on the schematic |
| stretch: drift within 5% | at most 5 | 3.8122 | % | sf_cold | 0.48757 | 3.8122 | met on the schematic (stretch) |
| mean VDD plus IBIAS current at the best code, running, CLK into its load | at most 5 | 2.758 | uA | tt temp=27 vdd=1.8 | 2.758 | 2.758 | met on the schematic |
| stretch: supply current at most 3 uA | at most 3 | 2.758 | uA | tt temp=27 vdd=1.8 | 2.758 | 2.758 | met on the schematic (stretch) |
| LDO loop phase margin, loaded by the ring's mean current and capacitance, at both ends of the trim range | at least 45 | 63.269 | deg | ss_cold code=0 | 63.269 | 80.785 | met on the schematic |
| worst of the first 8 periods starting at or after 20 us from EN rising, against the settled single-edge frequency, at both ends of the trim range | at most 2 | 0.08288 | % | ss_cold code=63 | 0.0078376 | 0.08288 | met on the schematic |
| Verilog-A model against the transistors at the mid code (32) | at most 15 | 2.8798 | % | ss_cold | 1.5451 | 2.8798 | met on the schematic |
| trim logic through d_cosim with the model: final code against the model's best code | at most 1 | 0 | codes | tt | 0 | 0 | met on the schematic |
| 4.00 MHz within 1.5% at the best trim code, typical corner | at least 3.94, at most 4.06 | 4.0227 | MHz | tt temp=27 vdd=1.8 | 4.0227 | 4.0227 | met on the schematic |
| self-checking bench of the trim logic around the model: failed checks | at most 0 | 0 | failures | tt | 0 | 0 | met |
| reset test in Icarus: outputs unknown (x or z) after reset | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| worst setup slack of the routed trim logic at the slow corner, 5% derate | at least 0 | 144.9 | ns | tt | 144.9 | 144.9 | met |
| worst hold slack of the routed trim logic at the fast corner, 5% derate | at least 0 | 0.0979 | ns | tt | 0.0979 | 0.0979 | met |
| routing and design-rule violations of the routed trim logic | at most 0 | 0 | violations | tt | 0 | 0 | met |
| the best code lies at least 4 codes inside 0 and 63 (mismatch margin, design review R7) | at least 4 | 6 | codes | ss_cold temp=27 vdd=1.8 | 6 | 29 | met on the schematic |
| the larger frequency step to either neighbour of the best code (design review R10) | at most 2 | 1.7776 | % | sf_cold temp=27 vdd=1.8 | 1.2663 | 1.7776 | met on the schematic |
| first CLK period after each rdy rise against the settled period: one edge gives ~1, three edges ~0.33 | at least 0.6 | 0.85218 | x | fs_cold code=0 | 0.85218 | 1.0466 | met on the schematic |
| systematic offset of the LDO, V(fb) - VREF with the ring and level shifter's mean load (design review R14) | at least -2, at most 2 | -0.82458 | mV | ff_hot code=63 | -0.82458 | 0.18431 | met on the schematic |
| lowest rail voltage over both enables of the start-up run (design review R17, R21) | at least -30 | -5.569 | mV | ff_hot code=0 | -5.569 | -4.1145 | met on the schematic |
| CLK rising edges between each EN rise and rdy, from a seeded random ring state (design review R16) | at most 0 | 0 | edges | tt code=0 | 0 | 0 | met on the schematic |
| 4.00 MHz within 1.5% at the best code with mismatch, fixed seeds | at least 3.94, at most 4.06 | 3.9754 | MHz | ss_cold temp=27 vdd=1.8 sample 1 | 3.9754 | 4.0204 | met on the schematic |
| 4.00 MHz lies at least 4 codes inside 0 and 63 with mismatch, fixed seeds | at least 4 | 5.3549 | codes | ss_cold temp=27 vdd=1.8 sample 5 | 5.3549 | 9.3786 | met on the schematic |
| worst of the first 8 periods after 20 us with mismatch, fixed seeds | at most 2 | 0.065282 | % | sf_cold code=63 sample 1 | 0.024722 | 0.065282 | met on the schematic |
| predicted ring frequency against the ring's transient, 27 C, 0.9 V rail (design review R18) | at least -10, at most 10 | 3.1106 | % | ss_cold | 1.47 | 3.1106 | met on the schematic |

The tool's status reads "on the schematic" when any block is a schematic: here sylrosc_ls and sylrosc_ring ran as extracted and the other blocks as schematics.

Each corner's figures, with the netlist each was simulated on:

| row | netlist | unit | tt | ss_cold | ff_hot | sf_cold | fs_cold |
|---|---|---|---|---|---|---|---|
| frequency | extracted sylrosc_ls and sylrosc_ring, the rest schematic | MHz | 4.023 | 4.023 | 4.021 | 3.972 | 4.009 |
| line | extracted sylrosc_ls and sylrosc_ring, the rest schematic | % | 0.07525 | 0.155 | 0.08707 | 0.06514 | 0.09294 |
| drift | extracted sylrosc_ls and sylrosc_ring, the rest schematic | % | 0.4876 | 1.433 | 1.663 | 3.812 | 1.766 |
| drift_5pct | extracted sylrosc_ls and sylrosc_ring, the rest schematic | % | 0.4876 | 1.433 | 1.663 | 3.812 | 1.766 |
| supply_current | extracted sylrosc_ls and sylrosc_ring, the rest schematic | uA | 2.758 | - | - | - | - |
| supply_current_3ua | extracted sylrosc_ls and sylrosc_ring, the rest schematic | uA | 2.758 | - | - | - | - |
| ldo_phase_margin | extracted sylrosc_ls and sylrosc_ring, the rest schematic | deg | 66.93 (code=0); 76.21 (code=63) | 63.27 (code=0); 78.04 (code=63) | 69.25 (code=0); 74.38 (code=63) | 65.29 (code=0); 80.79 (code=63) | 66.53 (code=0); 75.27 (code=63) |
| startup | extracted sylrosc_ls and sylrosc_ring, the rest schematic | % | 0.01824 (code=0); 0.0376 (code=63) | 0.02028 (code=0); 0.08288 (code=63) | 0.04627 (code=0); 0.04643 (code=63) | 0.02645 (code=0); 0.06245 (code=63) | 0.007838 (code=0); 0.05105 (code=63) |
| model_agreement | extracted sylrosc_ls and sylrosc_ring, the rest schematic | % | 2.386 | 2.88 | 1.701 | 2.623 | 1.545 |
| boot_trim | extracted sylrosc_ls and sylrosc_ring, the rest schematic | codes | 0 | 0 | 0 | 0 | 0 |
| frequency_tt | extracted sylrosc_ls and sylrosc_ring, the rest schematic | MHz | 4.023 | - | - | - | - |
| logic_bench | configured | failures | 0 | - | - | - | - |
| logic_reset | configured | outputs | 0 | - | - | - | - |
| flow_setup_slack | configured | ns | 144.9 | - | - | - | - |
| flow_hold_slack | configured | ns | 0.0979 | - | - | - | - |
| flow_violations | configured | violations | 0 | - | - | - | - |
| trim_headroom | extracted sylrosc_ls and sylrosc_ring, the rest schematic | codes | 29 | 6 | 9 | 14 | 29 |
| trim_step | extracted sylrosc_ls and sylrosc_ring, the rest schematic | % | 1.449 | 1.7 | 1.266 | 1.778 | 1.319 |
| startup_one_edge | extracted sylrosc_ls and sylrosc_ring, the rest schematic | x | 0.9216 (code=0); 0.9306 (code=63) | 0.9914 (code=0); 0.9691 (code=63) | 0.8964 (code=0); 0.9151 (code=63) | 1.047 (code=0); 0.9979 (code=63) | 0.8522 (code=0); 0.9007 (code=63) |
| loop_offset | extracted sylrosc_ls and sylrosc_ring, the rest schematic | mV | 0.03845 (code=0); -0.5252 (code=63) | 0.1843 (code=0); -0.3947 (code=63) | -0.2597 (code=0); -0.8246 (code=63) | 0.1532 (code=0); -0.4844 (code=63) | 0.07674 (code=0); -0.4936 (code=63) |
| startup_rail_min | extracted sylrosc_ls and sylrosc_ring, the rest schematic | mV | -4.944 (code=0); -4.918 (code=63) | -4.834 (code=0); -4.777 (code=63) | -5.569 (code=0); -5.56 (code=63) | -4.171 (code=0); -4.115 (code=63) | -5.331 (code=0); -5.309 (code=63) |
| clk_before_ready | extracted sylrosc_ls and sylrosc_ring, the rest schematic | edges | 0 (code=0); 0 (code=63) | 0 (code=0); 0 (code=63) | 0 (code=0); 0 (code=63) | 0 (code=0); 0 (code=63) | 0 (code=0); 0 (code=63) |
| frequency_mismatch | extracted sylrosc_ls and sylrosc_ring, the rest schematic | MHz | - | 3.975 to 4.02 (5 samples) | 3.981 to 4.019 (5 samples) | - | - |
| headroom_mismatch | extracted sylrosc_ls and sylrosc_ring, the rest schematic | codes | - | 5.355 to 6.805 (5 samples) | 7.568 to 9.379 (5 samples) | - | - |
| startup_mismatch | extracted sylrosc_ls and sylrosc_ring, the rest schematic | % | - | - | - | 0.06528 (code=63); 0.02472 (code=63) | - |
| prediction | extracted sylrosc_ls and sylrosc_ring, the rest schematic | % | 2.473 | 3.111 | 1.592 | 2.849 | 1.47 |
<!-- /RESULTS -->

## Set up and run

You need ngspice (with XSPICE's d_cosim and ivlng), the SKY130 kit under `PDK_ROOT`
(`$PDK_ROOT/sky130A`), Magic and netgen, OpenVAF, Icarus Verilog, Yosys and OpenROAD with the
OpenROAD flow scripts in `FLOW_HOME`, a Python with KLayout's `klayout.db` module in `PYTHON_EXE`,
Python 3.11, GNU make, and the sign-off command `signoff`, which this project needs and does not
contain. The Makefile makes the
project's own venv (numpy, scipy and pytest at pinned versions) under `build/` on first use, so
nothing is installed into the machine's Python. The last line of `signoff run` decides: only
`SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`.

```
make run            # the trim search at tt on the extracted core: code, frequency and supply current
make test           # what CI runs: pytest, then the sign-off run of every configuration
```

`make run` and every Python bench run outside the sign-off tool take the drawn blocks as Magic
extracts them, as the sign-off run does, and the rest as schematics. Each prints the netlist of
every block on its first line (`# netlist: ...`). At tt it gives code 34 and 4.023 MHz, the
sign-off's figures (`make run` and `signoff sim signoff/sylrosc.toml trim --corner tt`, both on
0fc1cc9's cells).

| target | what it does |
|---|---|
| `make run CORNER=ss_cold` | the trim search at another corner |
| `make layout` | draws the stage, the ring and the level shifter into `build/layout/` |
| `make pictures` | redraws the layout pictures in `doc/` |
| `make extract` | the layout, then every drawn block extracted by Magic into `build/extracted/` |
| `make predict` | the characterisation of the extracted stage at every corner, and the ladder's rails |
| `make ladder` | writes `cells/sylrosc_ladder.spice` and the trim search's start codes from the last prediction |
| `make sim BENCH=hold CORNER=tt` | one sign-off bench at one corner |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges (outside CI) |
| `make slow-settling` | the slow-settling case planted in a copy, run at sf_cold (outside CI) |
| `make model` | compiles `model/sylrosc.va` with OpenVAF into `build/model/sylrosc.osdi` |
| `make rtl` | the trim logic's testbench and reset test in Icarus |
| `make flow` | the trim logic through the stock OpenROAD flow (sky130hd) in `build/flow/` |
| `make datasheet` | the datasheet's runs at every corner (outside CI, about 30 minutes on 5 cores) |
| `make plots HOLD_RUN=build/signoff/sylrosc` | the datasheet's plots in `doc/`, from those runs and a sign-off run's hold bench |

Bad input stops with a message and a non-zero exit, writing nothing: `make run CORNER=nokit` (an
unknown corner), `python3 -m sylrosc.trim --code 64` (a code outside 0-63), any bench without
`PDK_ROOT`, `make predict` without an extraction, `make layout` without KLayout's Python, a model
instance with `code=64` (the model stops ngspice), `make model` without OpenVAF, a model bench
whose compiled model is missing or older than its source, `make rtl` without Icarus, and
`make run` or `make extract` without Magic, netgen or the sign-off tool.

## Blocks

| block | contents | figures (run) |
|---|---|---|
| sylrosc_stage | 6-transistor Schmitt trigger, NMOS-dominated: NMOS stack 0.42/2.2, PMOS stack 0.42/0.46, feedback devices 0.42/3 (um) | extracted ring at tt: 4.00 MHz on 0.908 V, 1.50 uA; drift within 2% at each process's own 4 MHz rail (`signoff sim signoff/sylrosc_ring.toml ring`) |
| sylrosc_ring | 13 stage instances in one row with a dummy stage at each end, an NMOS clamp on n1 while `run` is low, the loop wire on metal 2; 532 um2 | `signoff/sylrosc_ring.toml` |
| sylrosc_ldo | NMOS-input 5T OTA (pair 12/4, square PMOS mirror 8/8, tail 0.2 uA from IBIAS), pfet pass device 8/1, Miller Cc 1.3 pF with Rz 300 kohm, Cout 4 pF (MIM); internal enable (EN and pok) or the CLK gate's state; the rail held at vss after EN until the pass device conducts; loop-closed detector, a timer of about 4.5 us, rail-domain rdy, and READY about 2.7 us after rdy; every VDD-domain PMOS at L 1 um or more; estimated wire loads | `signoff/sylrosc.toml` |
| sylrosc_ladder | res_high_po string of 2 Mohm, 64 taps at equal steps of predicted ln f (rail 0.774-1.069 V), 6-level transmission-gate tree, estimated wire loads; generated by `sylrosc/ladder.py` | largest predicted step 1.92% (`make predict` with the one-mean-Co predictor) |
| sylrosc_ls | rail-domain inverter, NMOS pair 2/0.35 against cross-coupled pfets under static 0.42/8 headers, a CLK gate latched while the shifted clock is low (closed at once by pok low), and its state on `gate` for the LDO; VDD-domain PMOS at L 1-2 um; 327 um2 | `signoff/sylrosc_ls.toml`: 0.79 uA at tt, pull-down 5.7 times the load at fs_cold on 0.75 V, shortest CLK phase 0.95 of half the period with EN falling at eight phases |
| sylrosc_por | VDD-valid detector: two long lvt NMOS (L 140 and 120 um as segments of 20) against 10.5 nA copies of IBIAS, hysteresis leg, MIM capacitor that holds it low on fast ramps; estimated wire loads | `benches/por.sp`: rising 1.32-1.53 V, falling 1.24-1.46 V over five corners, 0 and 70 C and five mismatch seeds, 26-60 nA at 1.8 V |
| sylrosc_trim (`rtl/`) | boot logic: CLK counted over 8 REFCLK periods (977 counts at 4.00 MHz), window synchronised into the CLK domain, toggle handshake, six successive-approximation steps and a seventh that keeps the nearer of k and k+1; EN or READY low aborts; CLK gated off inside the logic after DONE (sky130_fd_sc_hd__dlclkp_1) | `rtl` bench: 0 failures in 1634 checks, 0 unknown outputs; `flow` (SPEF-annotated, CLK at 125 ns): 649 cells, setup slack 118.7 ns, hold slack 0.143 ns, 0 violations, 0.161 uA after DONE |
| sylrosc_model (`model/`) | Verilog-A for OpenVAF: code from the TRIM pins, rail = VREF/beta(code) with a first-order loop, ln f(rail) as a cubic, quadrature oscillator with amplitude control | `model` bench at code 32 against the transistors; `boot` bench with the logic through d_cosim |

The startup bench is a command (`sylrosc/startup.py`) rather than a plain deck. Its reference run
comes first, and the enable times and the stop time follow from the reference frequency, which
halves the simulated time against a deck carrying two macros.

<!-- RUNTIMES -->
## Bench run times

### sylrosc_ring

Core-minutes a run (one single-threaded ngspice at a time), per corner, from the run's folders (`python3 -m sylrosc.runtimes`): a benchmark of that machine under the run's own parallel load, not a timed test. Codes 0 and 63, and mismatch samples, are separate runs.

| bench | ff_hot | ss_cold | tt | total |
|---|---|---|---|---|
| ring | 0.2 | 0.2 | 0.2 | 0.7 |
| all |  |  |  | 0.7 |

### sylrosc_ls

Core-minutes a run (one single-threaded ngspice at a time), per corner, from the run's folders (`python3 -m sylrosc.runtimes`): a benchmark of that machine under the run's own parallel load, not a timed test. Codes 0 and 63, and mismatch samples, are separate runs.

| bench | ff_hot | fs_cold | tt | total |
|---|---|---|---|---|
| ls | 0.1 | 1.5 (21 runs) | 0.1 | 1.7 |
| all |  |  |  | 1.7 |

### sylrosc

Core-minutes a run (one single-threaded ngspice at a time), per corner, from the run's folders (`python3 -m sylrosc.runtimes`): a benchmark of that machine under the run's own parallel load, not a timed test. Codes 0 and 63, and mismatch samples, are separate runs.

| bench | ff_hot | fs_cold | sf_cold | ss_cold | tt | total |
|---|---|---|---|---|---|---|
| boot | 5.1 | 4.9 | 5.3 | 5.1 | 5.0 | 25.3 |
| char | 1.0 | 1.2 | 1.1 | 1.0 | 1.0 | 5.4 |
| fault no_miller_cap: loop | 4.7 + 6.1 | 2.8 + 5.0 | 2.9 + 4.0 | 3.3 + 5.9 | 4.3 + 7.2 | 46.3 |
| fault stage_short_nmos: trim | - | - | - | - | 8.9 | 8.9 |
| fault trim_no_nearer_step: rtl | - | - | - | - | 0.2 | 0.2 |
| flow | - | - | - | - | 9.3 | 9.3 |
| hold | 21.7 | 20.3 | 22.3 | 21.8 | 22.8 | 108.8 |
| loop | 3.7 + 6.1 | 3.6 + 5.3 | 3.2 + 5.0 | 3.1 + 4.0 | 3.5 + 5.6 | 43.1 |
| model | 7.7 | 6.1 | 6.8 | 7.6 | 7.8 | 36.0 |
| rtl | - | - | - | - | 0.2 | 0.2 |
| startup | 18.1 + 29.2 | 26.9 + 29.5 | 88.0 (4 runs) | 23.0 + 19.8 | 21.7 + 24.5 | 280.7 |
| trim | 70.1 (6 runs) | 9.2 | 9.0 | 97.9 (6 runs) | 9.1 | 195.2 |
| all |  |  |  |  |  | 759.3 |
<!-- /RUNTIMES -->

The CI run of b758064 took 123 minutes of wall clock (`make test`) because a `signoff run
--release` of the same commit, at 8 jobs, shared the 8 cores with it for most of that time, so its
core-minutes above are inflated too. The CI's aim of 30 minutes is not met (design review R25).

## Release check

No release check was run on this commit. `signoff/pending` holds rows (supply rejection, the
late brown-out, the drawings of the LDO, the ladder and the power-on reset), and a release run
allows nothing open. The last release check passed on commit b758064, before the power-on reset,
the CLK gate and the leakage repairs.

## Files

| path | what |
|---|---|
| `cells/` | one block a file (hand-written SPICE, the ladder generated by `sylrosc/ladder.py`), and the level above, sylrosc |
| `layout/` | `draw_core.py` (device shapes, stage and ring) and `draw_ls.py` (level shifter), klayout.db |
| `benches/` | plain ngspice decks (loop, ring, level shifter, the characterisation's templates) |
| `model/` | the Verilog-A model for OpenVAF |
| `rtl/`, `tb/` | the trim logic, its d_cosim wrapper, and its testbench and reset test |
| `flow/` | the OpenROAD flow's configuration, constraints and script for the trim logic |
| `sylrosc/` | Python: ngspice runner, characterisation and prediction, ladder generator, command benches (trim, hold, startup, char, model, boot, rtl, flow, sheet), the datasheet's plots, the README's tables |
| `signoff/` | the configurations `sylrosc.toml` (models), `sylrosc_ring.toml` and `sylrosc_ls.toml` (analog), their locked limits, and `pending` |
| `crossings/`, `datasheet/` | configurations for `make crossings` and `make datasheet` |
| `tests/` | pytest; `tests/cases/` the project's own inputs, `tests/faults/` planted faults |
| `doc/` | `datasheet.md` with its plots, `characterisation.md`, `design_review.rst`, `notes.md` (design failures, causes and fixes, recorded runs), layout pictures |
