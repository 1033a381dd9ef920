# Characterisation of the ring stage

The ring's frequency and the trim ladder's taps are predicted from small-signal (AC) benches on one
stage before any ring transient runs. The method follows the reference paper (Fast Simulation-Based
Method for Characterization of CMOS Ring Oscillators in a 180 nm Process, section II), carried from
a harvester rail of 0.1-0.2 V to the trimmed rail of 0.77-1.07 V. This page tells you what is
measured, how the prediction is made from it, and how well it agrees with the ring.

## The stage as the ring holds it

The stage is taken from the extracted ring itself, so its wiring is the ring's own. In the flat
netlist that Magic writes, each stage's inner nets carry its instance name (x7_nm, x7_pm), which
identifies its six devices. The middle stage (x7) is carved out with every capacitor on its inner
nets. Everything else in the ring forms the rest: the wiring between loop nodes and to the rails,
the loop wire on y, the run clamp on n1 and the dummy stages. A capacitor from a stage's inner net
to a net that is not one of its ports is counted to vss on both sides. `sylrosc/char.py` does
this from `build/extracted/sylrosc_ring.spice` (`make extract`), and the `char` bench from the
sign-off tool's netlist. A schematic ring is read as its stage subcircuit and its other lines.

## What is measured

At each temperature and rail, the stage is pinned at every point of a 17 x 17 grid of (vin, vout)
over 0 to the rail, both pins through voltage sources (`benches/char_grid.sp`, filled by
`sylrosc/char.py`). One operating point and one 1 kHz AC run are made for each grid row. At 1 kHz
the stage is quasi-static, so the imaginary parts of its two-port admittance are the derivatives
of its terminal charges.

| copy | stimulus | gives |
|---|---|---|
| i | 1 V AC on the input | Cin = dQa/dvin, dQy/dvin (Miller), gm |
| o | 1 V AC on the output | Co = dQy/dvout, dQa/dvout, G |
| operating point | none | I(vin, vout), the current out of the output |
| rest | 1 V AC on each loop node in turn, all at rail/2 | the ring's own 13 x 13 capacitance matrix W |

The grid is refined until halving it moves the estimate by less than 1%. A run whose last stepping
attempt failed, or which fell back to a transient operating point, is void.

## The prediction (`qs`)

Node k of the ring is driven by stage k from node k-1. Stage k holds the charges Qy(vk-1, vk) on
its output and Qa(vk-1, vk) on its input, so each node obeys

    (Co_k + Cin_k+1) dvk/dt + dQy_k/dvin dvk-1/dt + dQa_k+1/dvout dvk+1/dt + (W dv/dt)_k = I(vk-1, vk)

with every table taken bilinearly at the present state. The 13 equations are integrated from a
single edge, and the frequency is read from the rising crossings of half the rail after two
settling cycles. The capacitances change about two-fold with the state, and the Miller terms move
charge on both neighbours of a switching node. A single mean Co (the earlier `qs1`) left the
prediction 8.5 to 12.2% fast. Outside the grid the current table is extended along its edge slope,
so a node that its neighbours push past a rail is pulled back as the on device pulls it back. With
the table held at its edge value instead, a node stayed up to 100 mV below 0 V (the transistor
ring reaches -72 mV at tt, 0.9 V) and the prediction read 1.7% lower at tt.

Every estimate is stated as f = tan(pi/N) / (2 pi Ro Co) with N = 13. For `qs`, Co is the mean
node capacitance over the grid and Ro is the value that gives its frequency. No calibration factor
is applied.

The start-up check is made at the ring's equilibrium, where vin = vout and the stage carries no
current. G there is negative at every corner and rail, so the stage is regenerative, the ring has
no stable DC point, and it starts. Where G is positive the check is gm.Ro >= 1/cos(pi/13) = 1.030.

## The paper's own estimate (`paper`)

The paper sweeps the supply from 0 to the rail with the stage at its switching point and averages
Co1 + Cin2, Ro1 and gm2 over the sweep (its eqs. 9-11), then takes eq. 12. Here the switching point
at each of 25 supply values comes from a copy with its input tied to its output, and the ring's
mean wire a node is added to Co. The estimate is printed for the record only. On this Schmitt
stage G at the switching point is negative over half of the sweep or more, so the mean of Ro = 1/G
is dominated by the points where G crosses zero. The result is a few percent of the ring's
frequency at best, often negative, and it changes sign from one rail to the next.

## Accuracy against the ring

`python3 -m sylrosc.char --corner C` compares `qs` and `paper` with a transient of the extracted
13-stage ring on an ideal rail (single-edge start, 10 cycles after 3) at 27 C. Runs of 2026-12-25.

| corner | 0.80 V | 0.90 V | 1.00 V | 1.05 V |
|---|---|---|---|---|
| ring, tt (MHz) | 2.900 | 4.059 | 5.289 | 5.925 |
| qs / ring, tt | 1.031 | 1.025 | 1.020 | 1.019 |
| qs / ring, ss_cold | 1.036 | 1.031 | 1.027 | 1.025 |
| qs / ring, ff_hot | 1.021 | 1.016 | 1.012 | 1.011 |
| qs / ring, sf_cold | 1.033 | 1.029 | 1.025 | 1.023 |
| qs / ring, fs_cold | 1.021 | 1.015 | 1.011 | 1.010 |
| paper / ring, tt | -0.0004 | -0.0003 | 0.0002 | -0.037 |
| paper / ring, ff_hot | 0.009 | 0.003 | 0.003 | 0.015 |
| paper / ring, fs_cold | 0.073 | -0.049 | 0.036 | -0.028 |

The prediction is 1.0 to 3.6% fast everywhere, against 10% allowed. The grid-halving change is
at most 0.4%. The sign-off row `prediction` holds this with the `char` bench at every corner
(0.9 V, 27 C, stage and ring from the configuration's netlist).

| corner (`char` bench, 2026-12-25) | tt | ss_cold | ff_hot | sf_cold | fs_cold |
|---|---|---|---|---|---|
| predicted (MHz) | 4.159 | 2.883 | 5.569 | 3.167 | 4.394 |
| ring (MHz) | 4.059 | 2.796 | 5.482 | 3.079 | 4.329 |
| error (%) | +2.48 | +3.10 | +1.59 | +2.84 | +1.50 |

`signoff sim signoff/sylrosc.toml char --corner C --samples 0` runs one corner in about a minute.

## Earlier estimates

These were made on the extracted stage alone with the ring's mean extra wire (1.28 fF) on its
output. `python3 -m sylrosc.char --old` still prints them.

| estimate | how | ratio to the ring at tt |
|---|---|---|
| static | G and Co averaged along the static curve | -0.05 to -0.17: mean G is negative on the Schmitt stage's regenerative middle branch |
| phase | small-signal G averaged over the phase of a sine trajectory | 2.0 to 2.2 |
| hb | the pins' DC currents balanced against Co dv/dt on that sine | 1.23 to 1.41 |
| qs1 | as `qs`, with one mean Co | 1.098 to 1.115 |

## How the ladder follows

`make predict` characterises the stage carved from the extracted ring at every corner (0, 27 and
70 C, rails 0.60 to 1.20 V) and prints the predicted frequency against rail, the rail for
4.00 MHz, the predicted drift, the grid-halving change, and at 0.9 V and 27 C the ring's transient
with the `qs` and `paper` ratios and the start-up check. The ladder's 64 rails are then set at equal
steps of predicted ln f at tt and 27 C. The range is one-sided, like the error. The lowest code
must give 4.00 MHz / 1.08 at the fastest corner when the prediction errs least, and the highest
code 4.00 MHz x 1.08 at the slowest corner when it errs most. The factor 1.08 holds 4 sigma of OTA
offset and ring mismatch. The error used is the whole macro's, not the ring's: the macro runs slower
than its ring alone (the LDO's offset, the level shifter's load). `make ladder` then writes
`cells/sylrosc_ladder.spice` and the trim search's start codes.

The committed ladder (0.774 to 1.069 V) was set from `qs1` with the macro's error of +12% (measured
at sf_cold) to +16% (ff_hot). `qs` predicts 0.911 (fs_cold) to 0.939 (sf_cold) times what `qs1`
predicted at each corner's 4.00 MHz rail, so the same error scaled to `qs` is +5.15% to +6.88%.
With it the ladder's ends would move by +5.6 mV (code 0, about 1.7 steps) and -3.2 mV (code 63),
and the largest predicted step would fall from 1.92% to 1.81%. That range lies inside the committed
one, so the committed ladder keeps at least the margin that `qs` asks for, and it was not
rewritten. The Makefile's PREDICT_ERROR holds the scaled error, so `make predict` and `make ladder`
now give the narrower range. The Verilog-A model takes its f(rail) from `qs` too.

| figure (`python3 -m sylrosc.predict --jobs 2 --error 0.0515 0.0688`, 2026-12-25, 11 minutes) | tt | ss_cold | ff_hot | sf_cold | fs_cold |
|---|---|---|---|---|---|
| predicted rail for 4.00 MHz at 27 C (V) | 0.887 | 1.009 | 0.787 | 0.969 | 0.869 |
| predicted drift at 0 C (%) | -0.69 | +0.44 | -1.57 | -4.15 | +0.98 |
| predicted drift at 70 C (%) | +0.50 | -0.99 | +1.52 | +4.23 | -1.82 |
| grid-halving change, largest (%) | 0.41 | 0.43 | 0.41 | 0.84 | 0.99 |
| qs / ring at 27 C, 0.9 V | 1.025 | 1.031 | 1.016 | 1.028 | 1.015 |
