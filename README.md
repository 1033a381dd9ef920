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
| EN | input | VDD logic | high runs the macro; low turns the LDO off, discharges the rail, clamps the ring and holds CLK low. Until VDD is valid the macro takes EN as low, so EN may be tied high. With EN tied high the start-up runs from the power-on reset's release. At ss_cold, and at ff_hot's best code, CLK is not within 2% 20 us after VDD settles |
| TRIM5..TRIM0 | input | VDD logic | trim code, 0 the lowest rail (slowest), 63 the highest (fastest) |
| CLK | output | VDD logic | 4.00 MHz at the trimmed code into 20 fF, low until READY; its gate opens and closes only while CLK is low, for EN, READY and the power-on reset alike, so it may stop low but no phase is cut |
| READY | output | VDD logic | high once the LDO's loop has closed and its timer has run. The rail can still be settling then (at the ff and sf processes, and at tt and ss_cold at code 0), so CLK's periods can be much longer than settled for several microseconds and READY can fall and rise again. At tt, ss_cold, ff_hot and fs_cold, CLK is within 2% from 20 us after EN; at the sf process it is not. Low while EN is low, VDD is below the power-on threshold, or fb stays out of its window for several microseconds; a code step, even 32 to 63, leaves it high. The trim logic takes it low as a void window and repeats the step |

<!-- RESULTS -->
## Results

From the whole sign-off runs of every configuration in `signoff/`, on a clean clone (CI). The tool's last line decides each verdict. "extracted" marks a figure simulated on the drawn ring and level shifter as Magic extracts them (with the LDO, the ladder and the power-on reset as schematics carrying estimated wire loads), "schematic" one on schematics alone. Written by `python3 -m sylrosc.readme` from each run's `spec/table.md`, `spec/values.csv` and `report.json`.

### sylrosc_ring

`signoff run signoff/sylrosc_ring.toml` of commit 2797709, finished 2026-12-26 23:39 UTC: verdict PASS.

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

`signoff run signoff/sylrosc_ls.toml` of commit 2797709, finished 2026-12-26 23:41 UTC: verdict PASS.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CLK duty cycle over 8 cycles, driven by ring stages on the rail | at least 40, at most 60 | 52.708 | % | fs_cold | 51.165 | 52.708 | met |
| CLK duty cycle with fixed-seed mismatch samples at fs_cold | at least 40, at most 60 | 53.693 | % | fs_cold sample 6 | 51.573 | 53.693 | met |
| pull-down current over load current with x at VDD/2 and the load fully on | at least 3 | 5.6958 | x | fs_cold | 5.6958 | 59.958 | met |
| pull-down over load with fixed-seed mismatch samples at fs_cold | at least 3 | 5.1726 | x | fs_cold sample 12 | 5.1726 | 6.4599 | met |
| shortest CLK phase over half the period, EN falling at eight phases | at least 0.9 | 0.94587 | x | fs_cold | 0.94587 | 0.97687 | met |
| CLK after EN low and the gate closed, the ring stopped high | at most 0.1 | 4.4521e-06 | V | ff_hot | 2.6224e-08 | 4.4521e-06 | met |
| drawn area of the level shifter | at most 400 | 368.76 | um2 | the bounding box of sylrosc_ls | 368.76 | 368.76 | met |

Each corner's figures, with the netlist each was simulated on:

| row | netlist | unit | tt | fs_cold | ff_hot |
|---|---|---|---|---|---|
| ls_duty | extracted | % | 52.27 | 52.71 | 51.16 |
| ls_duty_mismatch | extracted | % | - | 51.57 to 53.69 (20 samples) | - |
| ls_strength | extracted | x | 38.05 | 5.696 | 59.96 |
| ls_strength_mismatch | extracted | x | - | 5.173 to 6.46 (20 samples) | - |
| ls_gate_phase | extracted | x | 0.9546 | 0.9459 | 0.9769 |
| ls_gate_end | extracted | V | 2.622e-08 | 4.927e-07 | 4.452e-06 |
| ls_area | extracted | um2 | - | - | - |

### sylrosc

`signoff run signoff/sylrosc.toml` of commit 2797709, finished 2026-12-27 01:15 UTC: verdict OPEN.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 4.00 MHz within 1.5% at the best trim code, 27 C, 1.8 V | at least 3.94, at most 4.06 | 3.982 | MHz | fs_cold temp=27 vdd=1.8 | 3.982 | 4.0146 | met on the schematic |
| frequency change over 1.62 to 1.98 V at the held code, worst of 0, 27 and 70 C | at most 1 | 0.31934 | % | ss_cold | 0.0047333 | 0.31934 | met on the schematic |
| largest departure from the 27 C frequency over 0 to 70 C at the held code, worst of 1.62, 1.8 and 1.98 V | at most 10 | 3.5596 | % | sf_cold | 0.52911 | 3.5596 | met on the schematic |
| stretch: drift within 5% | at most 5 | 3.5596 | % | sf_cold | 0.52911 | 3.5596 | met on the schematic (stretch) |
| mean VDD plus IBIAS current at the best code, running, CLK into its load | at most 5 | 3.1316 | uA | tt temp=27 vdd=1.8 | 3.1316 | 3.1316 | met on the schematic |
| stretch: supply current at most 3 uA | at most 3 | 3.1316 | uA | tt temp=27 vdd=1.8 | 3.1316 | 3.1316 | missed on the schematic (stretch) |
| LDO loop phase margin, loaded by the ring's mean current and capacitance, at both ends of the trim range | at least 45 | 58.735 | deg | ss_cold code=0 | 58.735 | 72.891 | met on the schematic |
| worst of the first 8 periods starting at or after 20 us from EN rising, against the settled single-edge frequency, at both ends of the trim range | at most 2 |  | % |  |  |  | not measured |
| Verilog-A model against the transistors at the mid code (32) | at most 15 |  | % |  |  |  | not measured |
| trim logic through d_cosim with the model: final code against the model's best code | at most 1 |  | codes |  |  |  | not measured |
| 4.00 MHz within 1.5% at the best trim code, typical corner | at least 3.94, at most 4.06 | 3.9994 | MHz | tt temp=27 vdd=1.8 | 3.9994 | 3.9994 | met on the schematic |
| self-checking bench of the trim logic around the model: failed checks | at most 0 | 0 | failures | tt | 0 | 0 | met |
| reset test in Icarus: outputs unknown (x or z) after reset | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| worst setup slack of the routed trim logic at the slow corner, 5% derate | at least 0 | 118.52 | ns | tt | 118.52 | 118.52 | met |
| worst hold slack of the routed trim logic at the fast corner, 5% derate | at least 0 | 0.083 | ns | tt | 0.083 | 0.083 | met |
| routing and design-rule violations of the routed trim logic | at most 0 | 0 | violations | tt | 0 | 0 | met |
| the best code lies at least 4 codes inside 0 and 63 (mismatch margin, design review R7) | at least 4 | 6 | codes | ss_cold temp=27 vdd=1.8 | 6 | 29 | met on the schematic |
| the larger frequency step to either neighbour of the best code (design review R10) | at most 2 | 1.8798 | % | ss_cold temp=27 vdd=1.8 | 1.2598 | 1.8798 | met on the schematic |
| first CLK period after each rdy rise against the settled period: one edge gives ~1, three edges ~0.33 | at least 0.6 |  | x |  |  |  | not measured |
| systematic offset of the LDO, V(fb) - VREF with the ring and level shifter's mean load (design review R14) | at least -2, at most 2 | -1.2246 | mV | ss_cold code=63 | -1.2246 | 0.58303 | met on the schematic |
| largest rail/VDD gain from 1 kHz to 10 MHz at the loop bench's loaded operating point (design review R30, R46) | at most -20 | -18.369 | dB | ff_hot code=63 | -24.14 | -18.369 | missed on the schematic |
| lowest rail voltage over both enables of the start-up run (design review R17, R21) | at least -30 |  | mV |  |  |  | not measured |
| CLK rising edges between each EN rise and rdy, from a seeded random ring state (design review R16) | at most 0 |  | edges |  |  |  | not measured |
| shortest CLK period after each rdy rise against the settled period (design review R41) | at least 0.95 |  | x |  |  |  | not measured |
| largest excursion of an LDO or POR node, or a net between blocks, above VDD or below VSS over both enables (design review R31, R55) | at most 100 |  | mV |  |  |  | not measured |
| largest CLK period deviation from the settled one around a 100 mV VDD step in 1 us, CLK not stopping (design review R48) | at most 5 | 0.53536 | % | tt code=63 | 0.51318 | 0.53536 | met on the schematic |
| shortest CLK period over the settled one through the step and the dips to 1.0 and 1.3 V (design review R47, R64) | at least 0.9 | 0.96982 | x | fs_cold code=63 | 0.96982 | 0.97475 | met on the schematic |
| shortest CLK phase over the settled period through the step and the dips; a stopped CLK counts no phase (design review R49) | at least 0.45 | 0.41436 | x | fs_cold code=63 | 0.41436 | 0.42321 | missed on the schematic |
| READY low after VDD falls below 1.2 V in the dip to 1.0 V (design review R50) | at most 2 | 0.74784 | us | tt code=63 | 0.72742 | 0.74784 | met on the schematic |
| CLK rising edges while READY is low through the step and the dips (design review R47) | at most 0 | 0 | edges | tt code=63 | 0 | 0 | met on the schematic |
| CLK rising edges while READY is low, VDD ramped from 0 in 1 us with EN tied high (design review R28) | at most 0 | 0 | edges | tt code=63 | 0 | 0 | met on the schematic |
| shortest CLK period over the settled one, VDD ramped from 0 in 1 us with EN tied high (design review R28) | at least 0.95 | 0.99974 | x | ff_hot code=63 | 0.99974 | 1.0009 | met on the schematic |
| worst of 8 CLK periods from 20 us after VDD settles against the settled reference (design review R28) | at most 2 | 0.26587 | % | fs_cold code=63 | 0.075539 | 0.26587 | met on the schematic |
| 4.00 MHz within 1.5% at the best code with mismatch, fixed seeds | at least 3.94, at most 4.06 | 3.9734 | MHz | ss_cold temp=27 vdd=1.8 sample 3 | 3.9734 | 4.0247 | met on the schematic |
| 4.00 MHz lies at least 4 codes inside 0 and 63 with mismatch, fixed seeds | at least 4 | 3.0346 | codes | ss_cold temp=27 vdd=1.8 sample 2 | 3.0346 | 11.122 | missed on the schematic |
| worst of the first 8 periods after 20 us with mismatch, fixed seeds | at most 2 |  | % |  |  |  | not measured |
| supply current of the routed trim logic after DONE, CLK at 4.00 MHz (design review R42) | at most 0.2 | 0.14331 | uA | tt | 0.14331 | 0.14331 | met |
| trim logic through d_cosim with the model: codes from the final code to those its search can keep (design review R34) | at most 0 |  | codes |  |  |  | not measured |
| READY falls during the trim logic's search through d_cosim, each a step voided and repeated (design review R62) | at least 1 |  | falls |  |  |  | not measured |
| predicted ring frequency against the ring's transient, 27 C, 0.9 V rail (design review R18) | at least -10, at most 10 | 3.1124 | % | ss_cold | 1.4781 | 3.1124 | met on the schematic |
| VDD current less IBIAS with EN low, discharged start, every trim bit set (design review R27) | at most 100 | 94.896 | nA | fs_cold temp=70 vdd=1.98 | 32.375 | 94.896 | met on the schematic |
| pok low after VDD falls through 1.2 V on its way to 1.0 V in 1 us, 0 C (design review R50) | at most 2 | 0.88272 | us | ss_cold | 0.49646 | 0.88272 | met on the schematic |
| pok low after VDD falls through 1.2 V on its way to 1.0 V in 1 us, 70 C (design review R50) | at most 2 | 1.0828 | us | ss_cold | 0.74436 | 1.0828 | met on the schematic |
| READY after EN at 125 C, code 32, beyond the specification's temperature range | at most 20 | 15.658 | us | fs_cold temp=125 | 15.658 | 15.658 | met on the schematic |
| READY after EN at -40 C, code 32, beyond the specification's temperature range | at most 20 | 19.005 | us | ss_cold temp=-40 | 19.005 | 19.005 | met on the schematic |
| largest VDD current over the hold bench's grid of temperature and supply (design review R27) | at most 5 | 4.0114 | uA | fs_cold | 3.3498 | 4.0114 | met on the schematic |

The tool's status reads "on the schematic" when any block is a schematic: here sylrosc_ls and sylrosc_ring ran as extracted and the other blocks as schematics.

Each corner's figures, with the netlist each was simulated on:

| row | netlist | unit | tt | ss_cold | ff_hot | sf_cold | fs_cold |
|---|---|---|---|---|---|---|---|
| frequency | extracted sylrosc_ls and sylrosc_ring, the rest schematic | MHz | 3.999 | 4.005 | 4.004 | 4.015 | 3.982 |
| line | extracted sylrosc_ls and sylrosc_ring, the rest schematic | % | 0.07833 | 0.3193 | 0.004733 | 0.04815 | 0.1789 |
| drift | extracted sylrosc_ls and sylrosc_ring, the rest schematic | % | 0.5291 | 1.623 | 1.601 | 3.56 | 2.153 |
| drift_5pct | extracted sylrosc_ls and sylrosc_ring, the rest schematic | % | 0.5291 | 1.623 | 1.601 | 3.56 | 2.153 |
| supply_current | extracted sylrosc_ls and sylrosc_ring, the rest schematic | uA | 3.132 | - | - | - | - |
| supply_current_3ua | extracted sylrosc_ls and sylrosc_ring, the rest schematic | uA | 3.132 | - | - | - | - |
| ldo_phase_margin | extracted sylrosc_ls and sylrosc_ring, the rest schematic | deg | 64.47 (code=0); 70.23 (code=63) | 58.73 (code=0); 68.09 (code=63) | 69.85 (code=0); 72.89 (code=63) | 61.81 (code=0); 70.8 (code=63) | 61.81 (code=0); 67.63 (code=63) |
| frequency_tt | extracted sylrosc_ls and sylrosc_ring, the rest schematic | MHz | 3.999 | - | - | - | - |
| logic_bench | configured | failures | 0 | - | - | - | - |
| logic_reset | configured | outputs | 0 | - | - | - | - |
| flow_setup_slack | configured | ns | 118.5 | - | - | - | - |
| flow_hold_slack | configured | ns | 0.083 | - | - | - | - |
| flow_violations | configured | violations | 0 | - | - | - | - |
| trim_headroom | extracted sylrosc_ls and sylrosc_ring, the rest schematic | codes | 29 | 6 | 9 | 13 | 29 |
| trim_step | extracted sylrosc_ls and sylrosc_ring, the rest schematic | % | 1.483 | 1.88 | 1.26 | 1.684 | 1.326 |
| loop_offset | extracted sylrosc_ls and sylrosc_ring, the rest schematic | mV | 0.08774 (code=0); -1.024 (code=63) | 0.583 (code=0); -1.225 (code=63) | -0.4229 (code=0); -1.091 (code=63) | 0.3481 (code=0); -1.008 (code=63) | 0.1816 (code=0); -1.214 (code=63) |
| supply_rejection | extracted sylrosc_ls and sylrosc_ring, the rest schematic | dB | -21.53 to -21.1 (4 samples) | -24.14 to -23.29 (4 samples) | -18.42 to -18.37 (4 samples) | -22.27 to -21.6 (4 samples) | -23.23 to -22.24 (4 samples) |
| events_step | extracted sylrosc_ls and sylrosc_ring, the rest schematic | % | 0.5354 (code=63) | - | - | - | 0.5132 (code=63) |
| events_min_period | extracted sylrosc_ls and sylrosc_ring, the rest schematic | x | 0.9748 (code=63) | - | - | - | 0.9698 (code=63) |
| events_min_phase | extracted sylrosc_ls and sylrosc_ring, the rest schematic | x | 0.4232 (code=63) | - | - | - | 0.4144 (code=63) |
| events_ready_delay | extracted sylrosc_ls and sylrosc_ring, the rest schematic | us | 0.7478 (code=63) | - | - | - | 0.7274 (code=63) |
| events_ready_low_edges | extracted sylrosc_ls and sylrosc_ring, the rest schematic | edges | 0 (code=63) | - | - | - | 0 (code=63) |
| poweron_early_edges | extracted sylrosc_ls and sylrosc_ring, the rest schematic | edges | 0 (code=63) | - | 0 (code=63) | - | 0 (code=63) |
| poweron_min_period | extracted sylrosc_ls and sylrosc_ring, the rest schematic | x | 1.001 (code=63) | - | 0.9997 (code=63) | - | 1 (code=63) |
| poweron_error | extracted sylrosc_ls and sylrosc_ring, the rest schematic | % | 0.1964 (code=63) | - | 0.07554 (code=63) | - | 0.2659 (code=63) |
| frequency_mismatch | extracted sylrosc_ls and sylrosc_ring, the rest schematic | MHz | - | 3.973 to 4.025 (5 samples) | 3.979 to 4.012 (5 samples) | - | - |
| headroom_mismatch | extracted sylrosc_ls and sylrosc_ring, the rest schematic | codes | - | 3.035 to 9.388 (5 samples) | 6.228 to 11.12 (5 samples) | - | - |
| flow_idle_current | configured | uA | 0.1433 | - | - | - | - |
| prediction | extracted sylrosc_ls and sylrosc_ring, the rest schematic | % | 2.469 | 3.112 | 1.585 | 2.842 | 1.478 |
| idle_current | extracted sylrosc_ls and sylrosc_ring, the rest schematic | nA | 45.22 | 32.37 | 70.78 | 42.46 | 94.9 |
| por_brownout_0c | extracted sylrosc_ls and sylrosc_ring, the rest schematic | us | 0.6302 | 0.8827 | 0.4965 | 0.5426 | 0.7045 |
| por_brownout_70c | extracted sylrosc_ls and sylrosc_ring, the rest schematic | us | 0.8625 | 1.083 | 0.7444 | 0.815 | 0.9685 |
| extremes_hot | extracted sylrosc_ls and sylrosc_ring, the rest schematic | us | - | - | - | - | 15.66 |
| extremes_cold | extracted sylrosc_ls and sylrosc_ring, the rest schematic | us | - | 19 | - | - | - |
| hold_current | extracted sylrosc_ls and sylrosc_ring, the rest schematic | uA | 3.35 | 3.464 | 3.505 | 3.525 | 4.011 |
<!-- /RESULTS -->

In the sylrosc table, a row that reads "not measured" failed: its run fails at one corner and
leaves the tool no figure there (the start-up rows at sf_cold, where CLK stops; the model and boot
rows at ss_cold, where the characterisation is void). Each of these rows stands in
`signoff/pending` with the figures of the other corners.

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
every block on its first line (`# netlist: ...`). At tt the trim bench of the CI run of ed0034f
gave code 34, 3.9994 MHz and 3.132 uA (`make run` was not run on these cells).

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
| `make events-all` | the whole set of supply events at tt, fs_cold and ss_cold, codes 0 and 63 (outside CI) |
| `make extremes` | start-up, running current and EN-low current at every corner at -40 and 125 C (outside CI) |
| `make budget CODE=34` | the running current of each block at a code (outside CI) |
| `make plot-events HOLD_RUN=build/signoff/sylrosc` | the supply-event plot in `doc/`, from a sign-off run |
| `make datasheet` | the datasheet's runs at every corner (outside CI, about 30 minutes on 5 cores) |
| `make plots HOLD_RUN=build/signoff/sylrosc` | the datasheet's plots in `doc/`, from those runs and a sign-off run's hold bench |

Bad input stops with a message and a non-zero exit, writing nothing: `make run CORNER=nokit` (an
unknown corner), `python3 -m sylrosc.startup --corner nokit --code 63` and a supply event with a dip
above VDD or below 0 V (`--events dip:1.9:10`, `--events dip:-0.1:10`), `python3 -m sylrosc.trim --code 64` (a code outside 0-63), any bench without
`PDK_ROOT`, `make predict` without an extraction, `make layout` without KLayout's Python, a model
instance with `code=64` (the model stops ngspice), `make model` without OpenVAF, a model bench
whose compiled model is missing or older than its source, `make rtl` without Icarus, and
`make run` or `make extract` without Magic, netgen or the sign-off tool.

## Blocks

| block | contents | figures (run) |
|---|---|---|
| sylrosc_stage | 6-transistor Schmitt trigger, NMOS-dominated: NMOS stack 0.42/2.2, PMOS stack 0.42/0.46, feedback devices 0.42/3 (um) | extracted ring at tt: 4.00 MHz on 0.908 V, 1.50 uA; drift within 2% at each process's own 4 MHz rail (`signoff sim signoff/sylrosc_ring.toml ring`) |
| sylrosc_ring | 13 stage instances in one row with a dummy stage at each end, an NMOS clamp on n1 while `run` is low, the loop wire on metal 2; 532 um2 | `signoff/sylrosc_ring.toml` |
| sylrosc_ldo | NMOS-input OTA with cascoded input pair (pair 12/4, self-cascoded PMOS mirror, tail 0.2 uA from IBIAS), pfet pass device 8/1 with 0.81 pF from its gate to VDD so that it follows VDD's edges, cascode (Ahuja) compensation 2.6 pF, Cout 4 pF (MIM); internal enable (EN and pok) or the CLK gate's state; the rail held at vss after EN until the pass device conducts; loop-closed detector, a timer of about 4.5 us, rail-domain rdy and its VDD-domain copy rdyv; READY = NAND of the settled flag, pok and a rail window (two comparators, about 14 mV on fb against VREF, READY back about 2.3 us after fb; it answers excursions of several microseconds, not a code step); every VDD-domain PMOS at L 1 um or more or stacked; estimated wire loads | `signoff/sylrosc.toml` |
| sylrosc_ladder | res_high_po string of 2 Mohm (0.45 uA at tt), 64 taps at equal steps of predicted ln f (rail 0.774-1.069 V), 6-level transmission-gate tree, estimated wire loads; generated by `sylrosc/ladder.py` | largest predicted step 1.92% (`make predict` with the one-mean-Co predictor) |
| sylrosc_ls | rail-domain inverter (PMOS at L 1 um against leakage), NMOS pair 2/0.35 against cross-coupled pfets under static 0.42/8 headers; the slow node x drives one inverter, and a second one drives the CLK gate's latch, its keeper and the output NOR; the gate takes EN, READY and pok and opens and closes only while the shifted clock is low; x is clamped high only while rdyv is low; the gate's state goes out on `gate` for the LDO; VDD-domain PMOS at L 1-2 um; 369 um2 | `signoff/sylrosc_ls.toml` |
| sylrosc_por | VDD-valid detector: two long lvt NMOS (L 200 and 120 um as segments of 20) against copies of IBIAS, hysteresis leg, MIM capacitor that holds it low on fast ramps, and a fast path for a falling VDD (a short copy of the stack diode stops conducting, and a latch holds pok low for about 1.5 us); estimated wire loads | rows `por_brownout_0c` and `por_brownout_70c` (pok 0.4-1.8 us after VDD crosses 1.2 V) |
| sylrosc_trim (`rtl/`) | boot logic: CLK counted over 8 REFCLK periods (977 counts at 4.00 MHz), window synchronised into the CLK domain, toggle handshake, six successive-approximation steps and a seventh that keeps the nearer of k and k+1. READY low, or an acknowledge missing by the fifth REFCLK period, voids the step in progress, which is repeated, and READY is ignored after DONE. EN low keeps TRIM, RST_N alone resets it to 32. Binary 3-bit state, 63 flops. CLK and REFCLK gated off inside the logic after DONE (two sky130_fd_sc_hd__dlclkp_1) | `rtl` bench: 0 failures in 2877 checks (seeds 2-9 also 0), 0 unknown outputs. `flow` (SPEF-annotated, CLK at 125 ns): 557 cells, setup slack 120.18 ns, hold slack 0.0927 ns, 0 violations, 0.157 uA after DONE. `boot`: the model's best code at every corner, DONE at 3.15-3.37 ms (single runs on 5d48c9e) |
| sylrosc_model (`model/`) | Verilog-A for OpenVAF: code from the TRIM pins, rail = VREF/beta(code) with a first-order loop, ln f(rail) as a cubic, quadrature oscillator with amplitude control, READY high while fb lies within window_half (12 mV) of a copy of fb slowed by tau_window (10 us) | `model` bench at code 32: 1.32-2.75% fast of the transistors over the five corners (single runs on 5d48c9e). `boot` bench with the logic through d_cosim, the model's READY on the logic's ready |

The startup bench is a command (`sylrosc/startup.py`) rather than a plain deck. Its reference run
comes first, and the enable times and the stop time follow from the reference frequency, which
halves the simulated time against a deck carrying two macros.

<!-- RUNTIMES -->
## Bench run times

### sylrosc_ring

Core-minutes a run (one single-threaded ngspice at a time), per corner, from the run's folders (`python3 -m sylrosc.runtimes`): a benchmark of that machine under the run's own parallel load, not a timed test. Codes 0 and 63, and mismatch samples, are separate runs.

| bench | ff_hot | ss_cold | tt | total |
|---|---|---|---|---|
| ring | 0.2 | 0.1 | 0.1 | 0.5 |
| all |  |  |  | 0.5 |

### sylrosc_ls

Core-minutes a run (one single-threaded ngspice at a time), per corner, from the run's folders (`python3 -m sylrosc.runtimes`): a benchmark of that machine under the run's own parallel load, not a timed test. Codes 0 and 63, and mismatch samples, are separate runs.

| bench | ff_hot | fs_cold | tt | total |
|---|---|---|---|---|
| ls | 0.7 | 0.5 | 0.7 | 1.9 |
| ls_duty | 0.1 | 1.3 (21 runs) | 0.1 | 1.4 |
| all |  |  |  | 3.4 |

### sylrosc

Core-minutes a run (one single-threaded ngspice at a time), per corner, from the run's folders (`python3 -m sylrosc.runtimes`): a benchmark of that machine under the run's own parallel load, not a timed test. Codes 0 and 63, and mismatch samples, are separate runs.

| bench | ff_hot | fs_cold | sf_cold | ss_cold | tt | total |
|---|---|---|---|---|---|---|
| boot | 1.9 | 1.9 | 1.8 | 0.8 | 1.9 | 8.2 |
| char | 0.3 | 0.3 | 0.4 | 0.3 | 0.3 | 1.7 |
| extremes | - | 2.7 | - | 2.5 | - | 5.2 |
| fault no_miller_cap: loop | 1.8 + 1.7 | 1.9 + 1.8 | 1.5 + 1.5 | 1.4 + 1.3 | 1.8 + 1.7 | 16.3 |
| fault stage_short_nmos: trim | - | - | - | - | 2.1 | 2.1 |
| fault trim_no_ack_wait: rtl | - | - | - | - | 0.1 | 0.1 |
| fault trim_no_nearer_step: rtl | - | - | - | - | 0.2 | 0.2 |
| flow | - | - | - | - | 2.7 | 2.7 |
| hold | 8.3 | 7.6 | 7.4 | 8.1 | 8.3 | 39.7 |
| idle | 0.2 | 0.2 | 0.1 | 0.2 | 0.2 | 0.9 |
| loop | 2.3 + 2.1 | 2.3 + 2.2 | 1.8 + 2.1 | 2.3 + 1.8 | 1.9 + 2.0 | 20.8 |
| model | 1.8 | 1.7 | 1.8 | 0.8 | 1.9 | 8.0 |
| por | 0.7 | 0.9 | 0.7 | 0.7 | 0.8 | 3.9 |
| poweron | 5.6 | 4.4 | - | - | 4.8 | 14.8 |
| rtl | - | - | - | - | 0.1 | 0.1 |
| startup | 5.9 + 8.3 | 6.0 + 17.2 | 28.5 (4 runs) | 7.5 + 6.2 | 6.1 + 15.9 | 101.6 |
| trim | 16.1 (6 runs) | 3.1 | 3.1 | 16.2 (6 runs) | 2.9 | 41.3 |
| all |  |  |  |  |  | 267.5 |
<!-- /RUNTIMES -->

The clean-clone CI run of ed0034f ran alone on this 8-core machine and took 43 minutes of wall
clock (`make test`). Its benches sum to 271.4 core-minutes (0.5 + 3.4 + 267.5), far over the 170
that keep CI inside its 120-minute stop on a 2-core machine (design review R43, R67), and
`signoff/pending` says so. The LDO of the supply-event work roughly doubled the cost of every
macro transient (hold 22.8 to 39.7, trim 21.3 to 41.3, start-up 53.7 to 101.6 core-minutes
against the run of f729b18). The cuts taken (one characterisation for the model and boot
benches, settled runs stopped from a nearby run's frequency) saved about 17.

The run of ed0034f ended SIGNOFF FAIL for `signoff/sylrosc.toml`, because the rows it failed were
not yet in `signoff/pending`. The commits after ed0034f change only documents, tests and that
list. The clean-clone CI run of 2797709, whose figures the results tables give, failed the same 14
rows, every one of them in `signoff/pending`, and ended SIGNOFF OPEN; its `make test` took 97
minutes on 8 cores and 606.9 core-minutes for the same simulations, 1.5 to 2.5 times ed0034f's
bench by bench, so the run-time tables above stay those of ed0034f. Several of those rows were met
before the supply-event work and regressed with it: the start-up rows at sf_cold, the model and
boot rows at ss_cold, and the headroom with mismatch.

## Release check

No release check was run on this commit. `signoff/pending` holds rows (the regressed start-up at
sf_cold, model and boot rows at ss_cold and headroom with mismatch, the supply rejection at
ff_hot, the shortest CLK phase in the supply events, the rail window's offset, the CI's cost, the
drawings of the LDO, the ladder and the power-on reset, and the later parts of the
specification), and a
release run allows nothing open. The last release check passed on commit b758064, before the
power-on reset, the CLK gate and the leakage repairs.

## Files

| path | what |
|---|---|
| `cells/` | one block a file (hand-written SPICE, the ladder generated by `sylrosc/ladder.py`), and the level above, sylrosc |
| `layout/` | `draw_core.py` (device shapes, stage and ring) and `draw_ls.py` (level shifter), klayout.db |
| `benches/` | plain ngspice decks (loop, ring, level shifter, the characterisation's templates) |
| `model/` | the Verilog-A model for OpenVAF |
| `rtl/`, `tb/` | the trim logic, its d_cosim wrapper, and its testbench and reset test |
| `flow/` | the OpenROAD flow's configuration, constraints and script for the trim logic |
| `sylrosc/` | Python: ngspice runner, characterisation and prediction, ladder generator, command benches (trim, hold, startup with its supply events, extremes, char, model, boot, rtl, flow, sheet), the current by block, the datasheet's plots, the README's tables |
| `signoff/` | the configurations `sylrosc.toml` (models), `sylrosc_ring.toml` and `sylrosc_ls.toml` (analog), their locked limits, and `pending` |
| `crossings/`, `datasheet/` | configurations for `make crossings` and `make datasheet` |
| `tests/` | pytest; `tests/cases/` the project's own inputs, `tests/faults/` planted faults |
| `doc/` | `datasheet.md` with its plots, `characterisation.md`, `design_review.rst`, `notes.md` (design failures, causes and fixes, recorded runs), layout pictures |
