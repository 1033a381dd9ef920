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

From the whole sign-off run `signoff run signoff/sylrosc.toml` of commit abdddac, finished 2026-12-25 06:59 UTC (CI on a clean clone): verdict OPEN (the tool's last line decides). Every figure is from the schematic netlists: no block is drawn yet. This section is written by `python3 -m sylrosc.readme` from that run's `spec/table.md`, `spec/values.csv` and `report.json`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 4.00 MHz within 1.5% at the best trim code, 27 C, 1.8 V | at least 3.94, at most 4.06 | 3.9823 | MHz | ss_cold temp=27 vdd=1.8 | 3.9823 | 4.0039 | met on the schematic |
| frequency change over 1.62 to 1.98 V at the held code, worst of 0, 27 and 70 C | at most 1 | 0.22862 | % | sf_cold | 0.20437 | 0.22862 | met on the schematic |
| largest departure from the 27 C frequency over 0 to 70 C at the held code, worst of 1.62, 1.8 and 1.98 V | at most 10 | 3.1278 | % | ss_cold | 0.35147 | 3.1278 | met on the schematic |
| stretch: drift within 5% | at most 5 | 3.1278 | % | ss_cold | 0.35147 | 3.1278 | met on the schematic (stretch) |
| mean VDD plus IBIAS current at the best code, running, CLK into its load | at most 5 | 2.959 | uA | tt temp=27 vdd=1.8 | 2.959 | 2.959 | met on the schematic |
| stretch: supply current at most 3 uA | at most 3 | 2.959 | uA | tt temp=27 vdd=1.8 | 2.959 | 2.959 | met on the schematic (stretch) |
| LDO loop phase margin, loaded by the ring's mean current and capacitance, at both ends of the trim range | at least 45 | 66.069 | deg | ss_cold code=0 | 66.069 | 88.029 | met on the schematic |
| worst of the first 8 periods starting at or after 20 us from EN rising, against the settled single-edge frequency, at both ends of the trim range | at most 2 | 0.35973 | % | sf_cold code=63 | 0.014016 | 0.35973 | met on the schematic |
| Verilog-A model against the transistors at the mid code (32) | at most 15 |  | % |  |  |  | not measured |
| trim logic through d_cosim with the model: final code against the model's best code | at most 1 |  | codes |  |  |  | not measured |
| the best code lies at least 4 codes inside 0 and 63 (mismatch margin, design review R7) | at least 4 | 6 | codes | ss_cold temp=27 vdd=1.8 | 6 | 31 | met on the schematic |
| the larger frequency step to either neighbour of the best code (design review R10) | at most 2 | 1.7611 | % | sf_cold temp=27 vdd=1.8 | 1.2897 | 1.7611 | met on the schematic |
| first CLK period after each rdy rise against the settled period: one edge gives ~1, three edges ~0.33 | at least 0.6 | 0.85139 | x | fs_cold code=0 | 0.85139 | 1.0348 | met on the schematic |

Each corner's figures (trim and hold at 27 C and 1.8 V set by the bench; loop and startup at the corner's own temperature and supply, codes 0 and 63):

| row | unit | tt | ss_cold | ff_hot | sf_cold | fs_cold |
|---|---|---|---|---|---|---|
| frequency | MHz | 3.985 | 3.982 | 4.004 | 3.988 | 4 |
| line | % | 0.211 | 0.2044 | 0.2248 | 0.2286 | 0.2051 |
| drift | % | 1.747 | 3.128 | 0.3515 | 2.694 | 2.61 |
| drift_5pct | % | 1.747 | 3.128 | 0.3515 | 2.694 | 2.61 |
| supply_current | uA | 2.959 | - | - | - | - |
| supply_current_3ua | uA | 2.959 | - | - | - | - |
| ldo_phase_margin | deg | 71.24 (code=0); 83.24 (code=63) | 66.07 (code=0); 84.89 (code=63) | 75.83 (code=0); 81.8 (code=63) | 68.92 (code=0); 88.03 (code=63) | 70.94 (code=0); 82.25 (code=63) |
| startup | % | 0.0227 (code=0); 0.03475 (code=63) | 0.01402 (code=0); 0.105 (code=63) | 0.06308 (code=0); 0.1121 (code=63) | 0.04446 (code=0); 0.3597 (code=63) | 0.03462 (code=0); 0.1414 (code=63) |
| trim_headroom | codes | 27 | 6 | 14 | 12 | 31 |
| trim_step | % | 1.357 | 1.653 | 1.29 | 1.761 | 1.362 |
| startup_one_edge | x | 0.9275 (code=0); 0.9459 (code=63) | 0.9742 (code=0); 0.9672 (code=63) | 0.9134 (code=0); 0.9377 (code=63) | 1.035 (code=0); 1.008 (code=63) | 0.8514 (code=0); 0.912 (code=63) |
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
| sylrosc_ladder | res_high_po string of 2 Mohm, 64 taps at equal steps of predicted ln f (rail 0.764-1.058 V), 6-level transmission-gate tree, estimated wire loads; generated by `sylrosc/ladder.py` | largest predicted step 1.96% |
| sylrosc_ls | rail-domain inverter, NMOS pair 2/0.35 against minimum cross-coupled pfets each under a static 0.42/8 header, CLK gated by EN and ready; 214 um2 | `signoff/sylrosc_ls.toml`: 0.46 uA at tt, pull-down 5.3 times the load at fs_cold on 0.75 V |

The startup bench is a command (`sylrosc/startup.py`) rather than a plain deck. Its reference run
comes first, and the enable times and the stop time follow from the reference frequency, which
halves the simulated time against a deck carrying two macros.

<!-- RUNTIMES -->
## Bench run times

Core-minutes a run (one single-threaded ngspice at a time), per corner, from the same run's folders (`python3 -m sylrosc.runtimes`): a benchmark of that machine under the run's own parallel load, not a timed test. Codes 0 and 63 are two runs.

| bench | tt | ss_cold | ff_hot | sf_cold | fs_cold | total |
|---|---|---|---|---|---|---|
| fault no_miller_cap: loop | 1.0 + 2.0 | 0.9 + 1.6 | 1.4 + 2.2 | 1.0 + 1.6 | 1.0 + 2.4 | 15.3 |
| hold | 5.9 | 5.8 | 6.3 | 6.7 | 6.2 | 30.9 |
| loop | 1.1 + 1.7 | 1.0 + 1.4 | 1.2 + 1.4 | 0.9 + 1.4 | 1.1 + 1.7 | 12.8 |
| startup | 4.1 + 3.3 | 3.9 + 2.7 | 3.4 + 3.7 | 3.9 + 2.9 | 3.8 + 3.3 | 35.0 |
| trim | 2.5 | 3.4 | 3.0 | 3.3 | 2.0 | 14.3 |
| all |  |  |  |  |  | 108.3 |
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
