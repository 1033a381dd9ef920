# sylrosc

sylrosc is a trimmed 4.00 MHz, 5 uA clock macro for a microcontroller's always-on domain, on
SKY130. A 13-stage Schmitt-trigger ring runs from its own capless LDO. A 6-bit trim code picks the
LDO's feedback tap, and so the ring's rail and its frequency, and a level shifter gives CLK at
1.8 V. The ring's stage is characterised by small-signal (AC) benches that predict the frequency
before any transient, and that prediction sets the trim ladder's taps (`doc/characterisation.md`).

The ring and the level shifter are drawn (`layout/`), clean in DRC and matched in LVS, and every
row of the specification runs on them as Magic extracts them. The LDO and the ladder are
schematics carrying estimated wire loads. The trim logic, the Verilog-A model and the datasheet are
not built yet, so their rows stand in `signoff/pending`. Nothing is signed off until a sign-off run
ends SIGNOFF PASS.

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
```

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.62-1.98 V | the only supply |
| VREF | input | 0.60 V | reference, drives gates only |
| IBIAS | input | 100 nA | bias current into the macro, counted in the supply current |
| EN | input | VDD logic | high runs the macro; low turns the LDO off, discharges the rail, clamps the ring and holds CLK low |
| TRIM5..TRIM0 | input | VDD logic | trim code, 0 the lowest rail (slowest), 63 the highest (fastest) |
| CLK | output | VDD logic | 4.00 MHz at the trimmed code into 20 fF, low until the ring runs |

<!-- RESULTS -->
## Results

From the whole sign-off runs of every configuration in `signoff/`, on a clean clone (CI). The tool's last line decides each verdict. "extracted" marks a figure simulated on the drawn ring and level shifter as Magic extracts them (with the LDO and ladder as schematics carrying estimated wire loads), "schematic" one on schematics alone. Written by `python3 -m sylrosc.readme` from each run's `spec/table.md`, `spec/values.csv` and `report.json`.

### sylrosc_ring

`signoff run signoff/sylrosc_ring.toml` of commit 589ca1f, finished 2026-12-25 11:46 UTC: verdict PASS.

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

`signoff run signoff/sylrosc_ls.toml` of commit 589ca1f, finished 2026-12-25 11:46 UTC: verdict PASS.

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

No whole run of `signoff run signoff/sylrosc.toml` on the extracted ring and level shifter has
finished yet. The CI run of commit 589ca1f (2026-12-25, started 11:46 UTC) shared the machine with
other simulations, and the sign-off tool's 30-minute time-out stopped its trim searches at tt,
ss_cold and ff_hot before their last transient. It was then stopped by hand, and the per-bench
time-outs were raised. The figures below come from the bench runs of that whole run which had
finished (extracted ring and level shifter), and from start-up runs made outside the sign-off tool
(`python3 -m sylrosc.startup --corner C --code K`, same LDO and ladder, schematic ring and level
shifter). They are not a sign-off. This table is written by hand from those logs.

| row | limit | tt | ss_cold | ff_hot | sf_cold | fs_cold | netlist |
|---|---|---|---|---|---|---|---|
| frequency (best code) | 3.94-4.06 MHz | 4.008 (code 36) | 3.972 (code 58) | 3.980 (code 11) | 3.980 (code 51) | 3.989 (code 31) | extracted; tt, ss_cold, ff_hot from the search's transients |
| supply current | at most 5 uA | 2.75 | - | - | - | - | extracted |
| trim step | at most 2% | 1.47 | 1.60 | 1.29 | 1.69 | 1.37 | extracted |
| trim headroom | at least 4 codes | 27 | 5 | 11 | 12 | 31 | extracted |
| headroom with mismatch, 5 samples | at least 4 codes | - | 3.58 to 5.03, not met in sample 5 | - | - | - | extracted (`signoff sim ... trim --corner ss_cold --samples 5`) |
| frequency with mismatch, 5 samples | 3.94-4.06 MHz | - | 3.974 to 4.030 | - | - | - | extracted (same run) |
| start-up with mismatch, code 63, 2 samples | at most 2% | - | - | - | 0.042 to 0.060 | - | extracted (`signoff sim ... startup --corner sf_cold --at code=63 --samples 2`) |
| line | at most 1% | - | - | - | 0.059 | 0.091 | extracted |
| drift | at most 10% (5% stretch) | - | - | - | 3.78 | 1.72 | extracted |
| LDO phase margin, codes 0 / 63 | at least 45 deg | 66.3 / 76.0 | 62.4 / 77.7 | 69.0 / 74.2 | 64.3 / 80.5 | 65.9 / 75.1 | extracted |
| LDO offset at fb, codes 0 / 63 | within 2 mV | +0.06 / -0.51 | +0.21 / -0.38 | -0.24 / -0.81 | +0.18 / -0.46 | +0.10 / -0.47 | extracted |
| start-up, codes 0 / 63 | at most 2% | 0.024 / 0.188 | 0.016 / - | 0.054 / 0.132 | - / 0.499 | 0.032 / 0.097 | schematic |
| rail minimum at start, codes 0 / 63 | at least -30 mV | -5.0 / -5.0 | -4.9 / - | -5.7 / -5.7 | - / -4.1 | -5.4 / -5.4 | schematic |
| CLK edges before ready, codes 0 / 63 | 0 | 0 / 0 | 0 / - | 0 / 0 | - / 0 | 0 / 0 | schematic |
| first period after rdy, codes 0 / 63 | at least 0.6 | 0.92 / 0.93 | 0.99 / - | 0.89 / 0.91 | - / 1.00 | 0.85 / 0.90 | schematic |

A dash marks a figure not measured in those runs. The model and logic rows have no bench yet.

<!-- /RESULTS -->

## Set up and run

You need ngspice, the SKY130 kit under `PDK_ROOT` (`$PDK_ROOT/sky130A`), Magic and netgen, a
Python with KLayout's `klayout.db` module in `PYTHON_EXE`, Python 3.11, GNU make, and the
sign-off command `signoff`, which this project needs and does not contain. The Makefile makes the
project's own venv (numpy, scipy and pytest at pinned versions) under `build/` on first use, so
nothing is installed into the machine's Python. The last line of `signoff run` decides: only
`SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`.

```
make run            # the trim search at tt: prints code, frequency and supply current
make test           # what CI runs: pytest, then the sign-off run of every configuration
```

| target | what it does |
|---|---|
| `make run CORNER=ss_cold` | the trim search at another corner |
| `make layout` | draws the stage, the ring and the level shifter into `build/layout/` |
| `make pictures` | redraws the layout pictures in `doc/` |
| `make extract` | the layout, then the extracted stage and ring in `build/extracted/` |
| `make predict` | the characterisation of the extracted stage at every corner, and the ladder's rails |
| `make ladder` | writes `cells/sylrosc_ladder.spice` and the trim search's start codes from the last prediction |
| `make sim BENCH=hold CORNER=tt` | one sign-off bench at one corner |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges (outside CI) |
| `make slow-settling` | the slow-settling case planted in a copy, run at sf_cold (outside CI) |

Bad input stops with a message and a non-zero exit, writing nothing: `make run CORNER=nokit` (an
unknown corner), `python3 -m sylrosc.trim --code 64` (a code outside 0-63), any bench without
`PDK_ROOT`, `make predict` without an extraction, `make layout` without KLayout's Python.

## Blocks

| block | contents | figures (run) |
|---|---|---|
| sylrosc_stage | 6-transistor Schmitt trigger, NMOS-dominated: NMOS stack 0.42/2.2, PMOS stack 0.42/0.46, feedback devices 0.42/3 (um) | extracted ring at tt: 4.00 MHz on 0.908 V, 1.50 uA; drift within 2% at each process's own 4 MHz rail (`signoff sim signoff/sylrosc_ring.toml ring`) |
| sylrosc_ring | 13 stage instances in one row with a dummy stage at each end, an NMOS clamp on n1 while `run` is low, the loop wire on metal 2; 532 um2 | `signoff/sylrosc_ring.toml` |
| sylrosc_ldo | NMOS-input 5T OTA (pair 12/4, square PMOS mirror 8/8, tail 0.2 uA from IBIAS), pfet pass device 8/1, Miller Cc 1.3 pF with Rz 300 kohm, Cout 4 pF (MIM); the rail held at vss after EN until the pass device conducts; loop-closed detector, timer and latched ready (rail-domain rdy, VDD-domain ready); estimated wire loads | `signoff/sylrosc.toml` |
| sylrosc_ladder | res_high_po string of 2 Mohm, 64 taps at equal steps of predicted ln f (rail 0.774-1.069 V), 6-level transmission-gate tree, estimated wire loads; generated by `sylrosc/ladder.py` | largest predicted step 1.96% |
| sylrosc_ls | rail-domain inverter, NMOS pair 2/0.35 against minimum cross-coupled pfets each under a static 0.42/8 header, CLK gated by EN and ready; 214 um2 | `signoff/sylrosc_ls.toml`: 0.46 uA at tt, pull-down 5.3 times the load at fs_cold on 0.75 V |

The startup bench is a command (`sylrosc/startup.py`) rather than a plain deck. Its reference run
comes first, and the enable times and the stop time follow from the reference frequency, which
halves the simulated time against a deck carrying two macros.

<!-- RUNTIMES -->
## Bench run times

### sylrosc_ring

Core-minutes a run (one single-threaded ngspice at a time), per corner, from the run's folders (`python3 -m sylrosc.runtimes`): a benchmark of that machine under the run's own parallel load, not a timed test. Codes 0 and 63, and mismatch samples, are separate runs.

| bench | ff_hot | ss_cold | tt | total |
|---|---|---|---|---|
| ring | 0.9 | 0.7 | 0.8 | 2.4 |
| all |  |  |  | 2.4 |

### sylrosc_ls

Core-minutes a run (one single-threaded ngspice at a time), per corner, from the run's folders (`python3 -m sylrosc.runtimes`): a benchmark of that machine under the run's own parallel load, not a timed test. Codes 0 and 63, and mismatch samples, are separate runs.

| bench | ff_hot | fs_cold | tt | total |
|---|---|---|---|---|
| ls | 0.2 | 4.1 (21 runs) | 0.2 | 4.5 |
| all |  |  |  | 4.5 |
### sylrosc

Not measured as a table, because no whole run finished. In the interrupted run of commit 589ca1f,
beside other simulations, one transient of the trim search took 7 to 8 minutes and one start-up
run 13 to 26 minutes, several times the first cut's schematic figures. The whole CI's time on the
extracted core is not known yet.
<!-- /RUNTIMES -->

## Files

| path | what |
|---|---|
| `cells/` | one block a file (hand-written SPICE, the ladder generated by `sylrosc/ladder.py`), and the level above, sylrosc |
| `layout/` | `draw_core.py` (device shapes, stage and ring) and `draw_ls.py` (level shifter), klayout.db |
| `benches/` | plain ngspice decks (loop, ring, level shifter, the characterisation's templates) |
| `sylrosc/` | Python: ngspice runner, characterisation and prediction, ladder generator, command benches (trim, hold, startup), the README's tables |
| `signoff/` | the configurations `sylrosc.toml` (models), `sylrosc_ring.toml` and `sylrosc_ls.toml` (analog), their locked limits, and `pending` |
| `crossings/` | configurations for `make crossings` |
| `tests/` | pytest; `tests/cases/` the project's own inputs, `tests/faults/` planted faults |
| `doc/` | `characterisation.md`, `design_review.rst`, `notes.md` (design failures, causes and fixes, recorded runs), layout pictures |
