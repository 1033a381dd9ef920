# Characterisation of the ring stage

The ring's frequency and the trim ladder's taps are predicted from small-signal (AC) benches on one
stage before any ring transient runs. The method follows the reference paper (Fast Simulation-Based
Method for Characterization of CMOS Ring Oscillators in a 180 nm Process, section II), carried from
a harvester rail of 0.1-0.2 V to the trimmed rail of 0.76-1.06 V. This page tells you what is
measured, which estimate the design uses and why, and how well it does against the ring.

## What is measured

One sylrosc_stage (the DUT) drives a second one, its load as in the ring. Since the stage is drawn,
both are the extracted stage, and the DUT's output carries the mean wire that the drawn ring adds
on each loop node beyond one stage's output and the next stage's input (1.28 fF, from the two
extracted netlists). The DUT's output is pinned at DC through a 1 GH inductor, which is a short at
DC and open at 1 kHz. Its input is either found by a DC null loop (the static curve) or pinned on
the ring's trajectory (the phase points). At 1 kHz (`benches/char_stage.sp`, filled by
`sylrosc/char.py`):

| copy | stimulus | gives |
|---|---|---|
| A | 1 A AC into the output, input AC-held, load attached | G = Re(Y), Co = Im(Y)/w, the load's input capacitance included once |
| B | 1 V AC on the input, output AC-shorted | gm, Cin and the input-output capacitance |
| C | copy A without the load | Co(A) minus Co(C) checks Cin |
| D | nested DC sweep | the static current table I(vin, vout), 33 x 33 points |

A point is rejected if its operating point needed gmin or source stepping or a transient operating
point, if its pin carries more than 10 pA (static curve), or if its input lies outside the rail.
Each grid is refined until halving it moves the estimate by less than 1%.

## The estimates

Every estimate is stated as f = tan(pi/N) / (2 pi Ro Co) with N = 13. For the last two, Ro is the
value that gives their frequency.

| estimate | how | ratio to the ring at tt |
|---|---|---|
| static | G and Co averaged along the static curve (the paper's procedure) | -0.05 to -0.17: mean G is negative on the Schmitt stage's regenerative middle branch |
| phase | small-signal G averaged over the phase of a sine trajectory | 2.0 to 2.2 |
| hb | the pins' DC currents balanced against Co dv/dt on that sine | 1.23 to 1.41 |
| qs | 13 stages, C dv/dt = I(v_in, v_out) from the current table, integrated from one edge | 1.098 to 1.115 (used) |

The quasi-static model `qs` is the only estimate whose error is small and nearly constant over
rail, temperature and process, so its steps in ln f are right to a few percent of a step. No
calibration factor is applied to it. The start-up check at the ring's equilibrium finds G < 0 at
vin = vout at every corner, temperature and rail. The stage is regenerative there, so the ring has
no stable DC point and starts.

## Accuracy against the ring

`python3 -m sylrosc.char --corner C --temp T --rail R` runs every estimate and the extracted
13-stage ring on an ideal rail (single-edge start, 10 cycles after 3), run of 2026-12-25 on the
extracted stage of the current layout.

| corner | temp (C) | rail (V) | ring (MHz) | qs / ring |
|---|---|---|---|---|
| tt | 0 | 0.80 / 0.90 / 1.00 / 1.10 | 2.785 / 4.029 / 5.375 / 6.792 | 1.098 / 1.102 / 1.105 / 1.109 |
| tt | 27 | 0.80 / 0.90 / 1.00 / 1.10 | 2.900 / 4.059 / 5.289 / 6.570 | 1.103 / 1.105 / 1.108 / 1.112 |
| tt | 70 | 0.80 / 0.90 / 1.00 / 1.10 | 3.045 / 4.086 / 5.166 / 6.273 | 1.108 / 1.109 / 1.112 / 1.115 |
| ss_cold | 27 | 0.80 / 1.05 | 1.869 / 4.344 | 1.094 / 1.103 |
| ff_hot | 27 | 0.80 / 1.05 | 4.097 / 7.654 | 1.111 / 1.116 |
| sf_cold | 27 | 0.80 / 1.05 | 1.980 / 4.918 | 1.085 / 1.098 |
| fs_cold | 27 | 0.80 / 1.05 | 3.090 / 6.247 | 1.119 / 1.122 |

The prediction is 8.5 to 12.2% fast everywhere. What it misses is the charge of the stage's inner
nodes and the change of Co with the stage's state, which it averages to a constant. The model row
of the specification allows 15%, and the architecture aims at 10%. Capacitances as functions of
the state are the planned next step.

## How the ladder follows

`make predict` characterises the extracted stage at every corner (0, 27 and 70 C, rails 0.60 to
1.20 V) and prints the predicted frequency against rail, the rail for 4.00 MHz, the predicted drift
and the grid-halving change. The ladder's 64 rails are then set at equal steps of predicted ln f at
tt and 27 C. The range is one-sided, like the error. The lowest code must give 4.00 MHz / 1.08 at
the fastest corner when the prediction errs least (+12%), and the highest code 4.00 MHz x 1.08 at
the slowest corner when it errs most (+16%). The factor 1.08 holds 4 sigma of OTA offset and ring
mismatch. The error used is the whole macro's, not the ring's: the macro runs slower than its ring
alone (the LDO's offset, the level shifter's load), and the trim bench's best codes on the first
ladder lay 1 to 3.4 codes above the prediction, about +12% (sf_cold) to +16% (ff_hot). The first
ladder used the ring's +8 to +13% and left too little room at ss_cold. `make ladder` then writes
`cells/sylrosc_ladder.spice` and the trim search's start codes.

| figure (make predict, 2026-12-25) | value |
|---|---|
| rail range | 0.774 to 1.069 V |
| largest predicted step | 1.92% |
| predicted rail for 4.00 MHz at tt, 27 C, uncorrected | 0.864 V |
| predicted drift at tt, 0 and 70 C | -2.15% and +2.49% |
| start codes (tt, ss_cold, ff_hot, sf_cold, fs_cold) | 34, 57, 8, 50, 28 |
