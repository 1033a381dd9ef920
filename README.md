# sylrosc

sylrosc is a trimmed 4.00 MHz, 5 uA clock macro for a microcontroller's always-on domain, on
SKY130. A 13-stage Schmitt-trigger ring runs from its own capless LDO; a 6-bit trim code picks the
LDO's feedback tap, and so the ring's rail and its frequency; a level shifter gives CLK at 1.8 V.
The ring's stage is characterised by small-signal (AC) benches that predict the frequency and the
start-up gain before any transient, and that prediction sets the trim ladder's taps.

Status: first-cut transistors of every block, at every corner of the specification, with a bench
for each transistor row; every built row is met on the schematic netlists (results below). Not
built yet: layout, the Verilog-A model, the trim logic and its flow, the boot run, the mismatch
rows and the datasheet; the model and boot rows are open for that (see `signoff/pending`). Nothing
is signed off: the sign-off run ends SIGNOFF OPEN.

## Block diagram

```
 VDD 1.62-1.98 V ---+--------------------------+----------------------------+
                    |                          |                            |
 VREF 0.60 V -->+---+----------------+  rail   |  +-----------------+  y   +-+-------------+
 IBIAS 100 nA ->| sylrosc_ldo        +---------+->| sylrosc_ring    +----->| sylrosc_ls    +--> CLK
 EN ----------->| 5T OTA, PMOS pass, |   rdy      | 13 x            |  EN->| rail -> VDD,  |    (20 fF)
                | Cc+Rz, Cout (MIM)  +----------->| sylrosc_stage,  |      | cross-coupled |
                +---------+----------+    (run)   | run clamp       |      +---------------+
                          ^ fb                    +-----------------+
                +---------+----------+
 TRIM[5:0] ---->| sylrosc_ladder     |  res_high_po string, 64 taps, 6-level TG tree
                +--------------------+
```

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

Needs: ngspice (45), the SKY130 kit under `PDK_ROOT` (`$PDK_ROOT/sky130A`), Python 3.11 with
numpy, scipy and pytest, GNU make, and the sign-off command `signoff`, which this project needs
and does not contain. Its last line decides: only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that everything that failed is on the pending list, `signoff/pending`.

```
make run            # the trim search at tt: prints code, frequency and supply current
make test           # what CI runs: pytest, then `signoff run signoff/sylrosc.toml`
```

`make run CORNER=ss_cold` runs another corner; `make predict` runs the characterisation at every
corner and prints the predicted frequency against rail, the predicted drift, the rail for
4.00 MHz, the ladder's taps, the largest step and the grid-halving change; `make ladder` writes
`cells/sylrosc_ladder.spice` from that prediction; `make sim BENCH=hold CORNER=tt` runs one
sign-off bench at one corner. Bad input stops with a message and a non-zero exit, writing nothing:
`make run CORNER=nokit` (unknown corner), `python3 -m sylrosc.trim --code 64` (a code outside
0-63), any bench without `PDK_ROOT`.

## Blocks

| block | what it is | first-cut figures (run) |
|---|---|---|
| sylrosc_stage | 6-transistor Schmitt trigger, NMOS-dominated: NMOS stack 0.42/2.5, PMOS stack 0.42/0.5, feedback NMOS 0.42/1, feedback PMOS 0.42/2 (um) | ring at 4.0 MHz on 0.892 V at tt; drift within +-3.5% at every process at its 4 MHz rail (ring transients on an ideal rail, docs/notes.md) |
| sylrosc_ring | 13 stage instances in a loop, an NMOS clamp on one node while `run` (the LDO's rdy) is low | 1.51 uA at 4 MHz, tt |
| sylrosc_ldo | NMOS-input 5T OTA (tail 0.2 uA from IBIAS), pfet pass device 8/1, Miller Cc 1.3 pF with Rz 240 kohm, Cout 4 pF (MIM); rdy after the loop has closed (fb against VREF) and a 1.4-2.7 us timer | phase margin, line and start-up in the results above |
| sylrosc_ladder | res_high_po string of ~2 Mohm, 64 taps at equal steps of predicted ln f (rail 0.750-1.055 V), 6-level transmission-gate tree; generated by `sylrosc/ladder.py` from `make predict` | largest predicted step 2.08% (sf_cold, codes 0-1, the range's low end); trim step at the best code in the results above |
| sylrosc_ls | rail-domain inverter, NMOS pair 2/0.35 against cross-coupled pfet 0.42/2, NOR output with EN | works at every corner; 0.6 uA at tt with 20 fF (level-shifter bench on a 0.9 V rail, 4 MHz) |

The characterisation (`sylrosc/char.py`, decks `benches/char_stage.sp`) runs the stage loaded by
the next at every process and at 0, 27 and 70 C. The architecture's average of G along the static
transfer curve fails on this Schmitt stage (mean G < 0 on its regenerative middle branch: a negative
frequency), and the second review's phase average is 2.4-2.6 times high; `make predict` uses a
quasi-static ring model built on the characterisation's static current table and capacitances,
which lands 16-21% high at tt over rail and temperature and at 1.000 times the transient on a square-law test ring
(docs/notes.md, "Characterisation and prediction"). Its measured error is the ladder range's margin.

The startup bench is a command (`sylrosc/startup.py`) rather than the plain deck the architecture
names: its reference run comes first, and the enable times and stop time follow from the reference
frequency, which halves the simulated time against a deck carrying two macros.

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

The whole CI (`.ci/run`) of commit abdddac took 17 minutes on 8 cores, 108 core-minutes in all
(pytest, the sign-off run and its fault reruns), against the plan's 150.

## Files

| path | what |
|---|---|
| `cells/` | one block a file (hand-written SPICE): sylrosc_stage, sylrosc_ring, sylrosc_ldo, sylrosc_ladder (generated by `sylrosc/ladder.py`), sylrosc_ls, and the level above, sylrosc |
| `benches/` | plain ngspice decks: loop; the characterisation's decks |
| `sylrosc/` | Python: spice runner, characterisation and prediction, ladder generator, command benches (trim, hold, startup), the README's results and run-time tables (`readme.py`, `runtimes.py`) |
| `signoff/` | `sylrosc.toml` (the configuration), `sylrosc.limits.toml` (locked copy), `pending` |
| `tests/` | pytest; `tests/cases/` the project's own inputs, `tests/faults/` planted faults |
| `docs/` | `notes.md` (design failures, causes and fixes), `review.md` (what guards each review finding) |
