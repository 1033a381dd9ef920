# sylrosc: design notes

Each design failure met while building sylrosc, with its cause and fix, and each recorded attempt at
a limit that was missed. Figures name the run that made them (deck or command, corner). Scratch runs
were made in run folders outside the repository; their decks are not kept.

## Benches and measurement

**Frequency moved with the transient's time step (trim bench, tt, code 32, first-cut cells).**
A forced 1 ns step gave +1.8% and a forced 0.5 ns step +0.47% against a forced 0.1 ns step
(4.1375 MHz, 176 s). Cause: ngspice's truncation-error control at its default trtol (7) lets the
slow ring edges take long steps. Fix: `.option trtol=1` with a 1 ns ceiling: 4.1431 MHz (+0.13%)
in 40 s; reltol=1e-4 gave the same (+0.15%, 43 s), Gear integration +0.33%. The benches use
trtol=1 (`sylrosc/macro.py`, `benches/loop.sp`, `benches/startup.sp`). The remaining +0.13% is
above the architecture's 0.1% measurement share; it is a bias of the same sign at every code.

**The first loop-bench runs were void: '.ic syntax error'.** Cause: the single-edge .ic named the
ring's output as v(xringt.y), but y is a port of the ring, so its net is named by the level above
(yt, or xdut.y inside the macro); with a number instead of a parameter the same wrong name had
passed silently in the trim bench's .ic. Fix: the port's net is named from the level above in
`sylrosc/macro.py`, `sylrosc/startup.py` and `benches/loop.sp`.

**A real simulation failure in the trim and hold benches was simulated twice.** Cause: the rerun
with a longer stop time (for codes below 3 MHz) was taken on any failure, not only on the
last-edge measure finding no edge. Fix: the rerun is taken only on ngspice's line for that measure
failing, and the rerun's log is checked in full; two pytest cases hold this
(`tests/test_inputs.py`), and ss_cold code 0 (1.54 MHz) was run through it.

**The trim, hold and startup-reference transients read the frequency 0.3-0.6% low** (tt: code 37
gave 4.0266 MHz with a 3 us settle against 4.0391 MHz with 12 us; code 63: 5.7551 against
5.7917 MHz; the startup bench then showed a 0.67% mean offset at code 63 that was the reference's,
not the start-up's). Cause: the operating point is solved with the ring static, so at t = 0 the
running ring is a load step on the LDO: 60 mV of droop at code 63 (0.995 V at 1 us), recovered
only after ~6 us (1.0506 V at 3 us, 1.0590 V at 6 us, 1.0595 V at 12 us), the OTA's mirror node
moving slowest. A longer settle (8 us) would have cost ~50 core-minutes more in CI. Fix, as the
architecture asks ("transients start the rail from its settled value"): an ideal sink on the rail
draws the ring's expected current (0.45 pF x rail x f) during the operating point and steps off in
5 ns at t = 0. With it a 3 us settle reads 4.0383 MHz (code 37) and 5.7879 MHz (code 63); a 20%
error in the sink moved f by 0.05%. The same load step is the LDO's real behaviour when rdy
releases the ring; the start-up row measures it from a real enable.

**A whole sign-off run started while the LDO was being edited judged the older LDO** (run of
2026-12-25 05:13: line 1.74% and drift 41.8% at fs_cold, drift 11.1% at ff_hot, startup 4.09% at
ss_cold code 63). Cause: the tool copies the netlists when a run starts; the copy held the first
EN pull-up (pfet 0.42/0.35), which leaked at 70 C and let the rail fall to 0.73 V, and the first
rdy timer. Fix: the failing items were run again on the current cells (hold at fs_cold: line 0.21%,
drift 2.61%; ff_hot: 0.23%, 0.38%; startup at ss_cold, ff_hot and fs_cold, codes 0 and 63: at most
0.75%), and the figures of record come from the CI run on a clean clone.

## Stage and ring

Figures from transients of the schematic ring alone (13 sylrosc_stage, rail from an ideal source,
single-edge start, 10 cycles on y, step 0.25 ns; 0.1 ns moved f by 0.02%). These sizes were the
first cut. The stage was retuned on the extracted ring (section "Layout").

**The first-guess stage was 1.8 times too fast and drew 2.4 times the budgeted current** (NMOS stack
0.42/2, PMOS stack 1.0/0.35, both feedback devices at L 0.35: 7.19 MHz and 3.66 uA at 0.9 V, tt).
Cause: too little NMOS length, and a strong PMOS feedback device (pm to vss) that fights the PMOS
stack through every slow falling input edge. Fix: NMOS stack L 2.5 um, PMOS feedback L 2 um (30%
less charge a cycle), NMOS feedback L 1 um (17% less): 4.0 MHz at 0.892 V, 1.51 uA (tt).

**Drift -5% at 70 C with the planned rise share of 0.25-0.29.** Cause: on a 0.8-1.0 V rail the
nfet_01v8_lvt stack is already past its zero-TC point, so an NMOS-dominated delay grows with
temperature. Fix: PMOS stack L 0.5 um for a rise share of ~0.36: the worst drift over the five
processes at their 4 MHz rails is -3.45% (fs, 70 C); hold bench at tt: 3.02%.

## Characterisation and prediction

**The architecture's average along the static transfer curve predicts a negative frequency.**
On this Schmitt stage G = Re(Y) is negative along most of the zero-current curve (the middle,
regenerative branch), so mean G < 0: the ratio to the ring's transient frequency is -0.08 to -0.30
at tt, 0.75-1.10 V. On a square-law inverter ring (tests/test_char.py) it is 0.107: the second
review's case 1 holds. Its suggested fix (G averaged over phase on a sine trajectory) gave 2.43-2.62
times the ring (1.49 on the square-law ring), and the same points balanced against Co dv/dt 1.46-1.70.
Fix: the quasi-static ring model `qs` (`sylrosc/char.py`): the stage's static output current as a
33 x 33 table I(vin, vout), Co = mean Co without the load + mean Cin (the load once, R1), and 13
stages C dv/dt = I integrated from a single edge. Ratio to the ring 1.162-1.205 at tt over 0/27/70 C
and 0.75-1.10 V (1.000 on the square-law ring). It is the prediction `make predict` uses, with no
calibration factor; its error is carried as the ladder range's margin (21%, the measured error, as
the architecture asks once measured). Runs: `python3 -m sylrosc.char --corner tt --temp T --rail R`.

**The gain check at Vin = Vout cannot be met as planned.** The Schmitt stage is regenerative
there (G < 0 at every tt point), so gm.Ro with Ro = 1/mean G has no meaning; `make predict` prints
the values and says so. Start-up is shown by the transient start-up bench instead.

**Static points that needed gmin stepping** (0 C: 7-10 of 33): rejected, and a sweep with fewer
than 80% accepted points is refused. Open.

**Cin 2% off, Co 0.25% low, phase-average Co unstable on grid halving.** Causes: 1 F hold and short
capacitors near double precision; the 1 GH pins' own admittance; the pinned load's 1 kHz Miller
term. Fixes: 1 mF capacitors; the pins' admittance added back (1/(omega^2 L)); Co = Co(no load) + Cin.

**The ring transient was identical at 0 and 70 C.** Cause: `reset` drops `option temp`. Fix: the
option is set after `reset`.

**Real-stage check of R1: Co(load) - Co(no load) is 0.78-0.85 of Cin** (9.3-10.0 fF against
11.2-12.5 fF); it is exact on the linear test networks. Open: the Schmitt stage's input capacitance
at 1 kHz includes its internal nodes, which the loaded output does not see in full.

## LDO repairs after the first landing

Figures from the loop bench of the interrupted CI run of commit 589ca1f (extracted ring and level
shifter) and from start-up runs outside the sign-off tool (`python3 -m sylrosc.startup --corner C
--code K`, schematic ring and level shifter), 2026-12-25.

**The OTA's output mirror left saturation at ff_hot, code 0 (systematic offset 5-9.5 mV).** Cause:
the 0.42/17 mirror ran in strong inversion (Vdsat 0.41 V) while the lightly loaded pass device
left it 0.29 V. Fix: a square 8/8 mirror in weak inversion (Vdsat about 0.09 V) and a 12/4 pair.
Its pole (0.6 MHz) cost phase at sf_cold, code 0 (59 deg), so Rz went from 240 to 300 kohm
(65 deg). Offset at fb now -0.81 to +0.21 mV at every corner, codes 0 and 63; phase margin 62.4 to
80.5 deg; DC loop gain 66 to 71 dB.

**The rail fell to -90 mV after EN at sf_cold, code 63.** Cause: while the pass device is off the
rail floats, and Cc couples the pass gate's fall onto it. Fix: after EN rises the rail is held at
vss, and the Miller node pulled down at 1 uA, until a replica of the pass device (1/19 of it)
carries 20 nA, that is until the pass device conducts about 0.4 uA. The hold then latches off and
draws nothing. A tail boost of 0.3 uA speeds the rise until the loop closes. Rail minimum now -4.1
to -5.7 mV, rdy 3.6 to 6.8 us after EN, start-up error at most 0.50% (sf_cold, code 63).

**The loop-closed detector tripped at about 3 sigma of its own offset.** Fix: a 9/3 against 3/3
pair with a 2/6 mirror and a 0.3 uA tail, which trips at fb = VREF - 48 mV against an offset sigma
of 2.6 mV (40 mismatch samples at tt, ss_cold, sf_cold and ff_hot). The detector, timer and
comparator switch off once ready latches. A 4-sigma offset (10.7 mV against the fb device, a
series source in a scratch copy) was planted at code 63: at ss_cold rdy rose at 6.58 us (6.49 us
without it), at sf_cold at 5.83 us. Neither die stays clamped.

**Wire loads and pin drivers.** The LDO stays a schematic, so each internal net carries
0.5 fF + 0.1 fF/um of route from a floorplan of about 150 x 100 um, and the ladder's generator adds
0.5 fF + 0.1 fF/um on a 4 um mux pitch. The benches drive EN and TRIM through two minimum VDD
inverters from a supply of their own.

## Layout

Figures from `signoff sim signoff/sylrosc_ring.toml ring --corner C --at vrail=V --at temp=T` on the
extracted ring after `make layout` (2026-12-25), and from `signoff run signoff/sylrosc_ring.toml`.

**The extracted ring ran 19% slower than its schematic** (tt, 27 C, 0.9 V: 3.178 MHz against
3.904 MHz; ss process at 27 C and 1.1 V: 3.83 MHz, so the trim range could not reach 4.00 MHz at
ss with its headroom). Cause: about 3.2 fF of wiring on each ring node, mostly fringe of the long
NMOS gates' poly, 12.8 fF of loop wire on y and about 5 fF on n1 (clamp). Fix: the stage was
retuned on the extracted ring. NMOS stack L 2.5 to 2.2 um and PMOS stack L 0.5 to 0.46 um keep
the stage NMOS-dominated (rise share 0.42 extracted), and both feedback devices went to L 3 um,
which cut the ring current at 4 MHz by 16% (the NMOS feedback device feeds rail current into nm
against the stack on every rising input). Extracted ring at tt: 4.00 MHz at 0.908 V, 1.495 uA,
0.412 pF; drift within 2% at each process's own 4 MHz rail (tt -0.49/+0.37%, ss_cold
+0.89/-1.50%, ff_hot -1.45/+1.63% at 0 and 70 C). Attempts, extracted tt at 27 C (NMOS stack,
NMOS feedback, PMOS stack, PMOS feedback L in um): 2.0/1/0.42/2 gave 4.86 MHz at 0.9 V (too fast);
2.25/1/0.47/2 met every target at 1.79 uA; 2.25/1/0.47/1 drew 1.86 uA; 2.25/1.5/0.47/2 1.63 uA;
2.25/2/0.47/2 1.56 uA; 2.25/3/0.47/3 needed 0.923 V; 2.15/3/0.45/3 would put ff above 4.0 MHz at
0.8 V; 2.2/3/0.46/3 was kept; 2.15/4/0.45/4 gained nothing.

**Magic refused a poly contact that KLayout's deck accepted.** Cause: Magic's rule wants a poly
contact 0.235 um from P diffusion (licon.9 with psdm.5a), the KLayout deck 0.19 um. Fix: the PMOS
row was raised 0.045 um.

**Magic flagged the nwell at the ntap's ends.** Cause: its diff/tap.10 wants 0.18 um of nwell past
the ntap. Fix: the taps stop 0.2 um short of each cell edge.

**The loop wire over the met1 rail put 16.7 fF on y and cost 8% of the frequency.** Fix: the met2
loop wire runs over field, 0.14 um clear of the rail: 12.8 fF. A 110 um wire carries about 9 fF on
any metal.

**Dummy stages.** A dummy stage in the schematic would break the 13-stage loop that the benches
read from it, so the dummies are drawn with every terminal on vss and LVS drops them as shorted
devices. Magic gives the ptap's area to one p-device terminal on vss (a dummy pfet shows
as = 51 um2), which adds about 80 fF of static junction from rail to vss.

**`.meas` with from= or to= could not name another measure** ("Undefined parameter"). Fix: the
ring bench measures inside `.control`, with `$&name`.

## Low-dropout regulator (LDO) and ladder

**Phase margin 50 deg with the planned Rz of ~60 kohm** (loop deck, tt, code 0, with a 1.2 uA /
5 pF stand-in load). Cause: the output pole gm_pass/(2 pi 9.3 pF) ~ 0.37 MHz sat near the 0.21 MHz
UGF. Fix: Rz = 240 kohm, well above 1/gm_pass, places a left-half-plane zero near 0.6-0.9 MHz:
65.7 deg (code 0) and 69.1 deg (code 63) at tt.

**Loop gain 58 dB and a 3.9 mV systematic offset with a 4/0.5 um pass device.** Cause: the pass
device rested at Vsg 0.415 V, leaving the output-side mirror PMOS at Vsd 0.415 V, near its Vdsat of
0.364 V, so its output conductance was 47 times the diode side's. Fix: pass device 8/1 um: 66 dB
and 2.7 mV. The 2.7 mV that remains (+0.45% of rail at every code) is absorbed by trim.

**rdy rose before the code-63 rail had settled (tt: 10.9 us against 11.4 us).** Cause: the timer
capacitor (0.33 pF) was too small. Fix: a larger capacitor, and the timer current gated by the rail
(it starts once the rail passes ~0.45 V): 0.9 us between settling and rdy at sf_cold, code 63.

**The rail dipped 19 mV when rdy switched.** Cause: the timer node falls slowly, so a short-L
rail-domain inverter drew crossover current from the rail. Fix: that inverter at L = 2 um: the dip
is 1.1-1.6 mV (tt, sf_cold).

**rdy came 19.8-20.7 us after EN at ss_cold, and at ff_hot code 63 it came with the rail at
0.83 V of 1.03 V** (first timer: a rail-gated ~10 nA into a MIM, an NMOS threshold; whole-macro
transients per corner, EN at 10 ns). Cause: the timer's current and threshold spread with the
NMOS corner (~30% less current and a 40 mV higher threshold at ss_cold, 12% more capacitance),
and it started on the rail passing ~0.45 V, not on the loop having closed. A W ratio in place of
the L ratio made it worse (21.8 us) and was reverted. At ss_cold code 63 the old timer gave a 3.3%
error in the first periods after 20 us. Fix: rdy now waits for the loop to close (a comparator of
fb against VREF, ~20 nA from IBIAS: the same fb at every code), then a timer (~40 nA into 53 fF,
compared against VREF) of 1.4-2.7 us, then latches. rdy comes 9.4-17.1 us after EN over the five
corners at codes 0 and 63; the ring holds one edge at rdy everywhere (first period 0.85-1.03 of
the final one; at sf_cold code 0 also from two seeded random ring states); the worst error after
20 us is 0.29% (ss_cold, code 63). Extra current +25-48 nA (tt). Open: at sf_cold code 63 and at
ff_hot the rail is still 0.56-0.66% from its running value at rdy (the ring's load step), so the
architecture's "settled, then 13 stage delays" is not met there; the startup row is.

**The rail sat 5% low at ff_hot (0.709 V against 0.754 V at code 0).** Cause: the EN pull-up on the
pass gate (pfet 0.42/0.35) leaked 81 nA at ff_hot with its gate at VDD, nearly the OTA's 0.1 uA a
side, so the loop could not close. Fix: L = 4 um: 0.1 nA, rail 0.7545 V.

**The loop-closed detector fired ~2 us late, then slew-limited.** Causes: fb on the mirror-diode
side (the mirror is off during the slew and its node was pulled back on ~10 nA); an output falling
at ~0.35 V/us. Fixes: VREF on the diode side and fb on the output side (3:1); skewed inverters.
The remaining delay is repeatable and is part of the timer's measured delay.

## Mismatch

**The best code at ss_cold lies too near the top of the range with mismatch.** Run:
`signoff sim signoff/sylrosc.toml trim --corner ss_cold --samples 5` (2026-12-25, extracted ring and
level shifter). Nominal: code 58, 3.970 MHz, 4.00 MHz at 4.53 codes from code 63. Samples 1 to 5:
codes 58, 59, 58, 58, 59, frequencies 3.974-4.030 MHz (the frequency row is met in each),
headroom 4.87, 4.48, 5.03, 4.97 and 3.58 codes. Sample 5 misses the headroom row's 4 codes. Cause:
the ladder's top was set for 6-7 codes at ss_cold from the prediction (error +8 to +13%, mismatch
factor 1.08), and the macro at ss lands about 1.5 codes higher than that.

Second attempt, **the ladder moved up**: the macro's best codes on that ladder lay above the
prediction at every corner (tt 36 against 34, ss_cold 58.5 against 57, ff_hot 11.4 against 8,
sf_cold 51 against 50, fs_cold 31 against 28), so the whole macro runs about +12% (sf_cold) to +16%
(ff_hot) slower than predicted, against the ring's own +8.5 to +12.2%. `make predict` with that
error range (PREDICT_ERROR 0.12 0.16) and `make ladder` gave 0.774-1.069 V (was 0.764-1.058 V),
largest predicted step 1.92%. Run: `signoff sim signoff/sylrosc.toml trim --corner ss_cold,ff_hot
--samples 5` (2026-12-25):

| corner | nominal code, f (MHz), headroom (codes) | samples 1-5: f (MHz) | samples: headroom (codes) | step (%) |
|---|---|---|---|---|
| ss_cold | 57, 4.023, 6.33 | 3.975-4.020 | 5.35-6.80 | 1.56-1.76 |
| ff_hot | 9, 4.021, 8.58 | 3.981-4.019 | 7.57-9.38 | 1.24-1.25 |

Both mismatch rows are met; headroom_mismatch left `signoff/pending`.

**Start-up with mismatch at sf_cold, code 63** (`signoff sim signoff/sylrosc.toml startup --corner
sf_cold --at code=63 --samples 2`, 2026-12-25, extracted ring and level shifter, first ladder):
error after 20 us 0.066% nominal, 0.060% and 0.042% in the two samples; no CLK edge before ready;
rail minimum -4.1 to -4.5 mV; first period after rdy 0.99-1.00 of the settled one.

## Crossings

Each block's shortest bench at the crossings of the specification's ranges (`make crossings`, the
corners in `crossings/`), on the extracted ring and level shifter, outside CI.

| crossing | process, VDD, temperature, passives |
|---|---|
| x_ff_hot_low | ff, 1.62 V, 70 C |
| x_ss_cold_high | ss, 1.98 V, 0 C |
| x_ff_rescap_high | ff, 1.98 V, 70 C, res and cap high |
| x_ss_rescap_low | ss, 1.62 V, 0 C, res and cap low |

Level shifter (`signoff sim crossings/sylrosc_ls.toml ls --corner ... --samples 0`, 2026-12-25,
rail 1.12 V at the ff crossings and 0.75 V at the ss ones): every crossing works. The run of
`make crossings` on the second ladder gave the same figures (the bench has no ladder).

| crossing | duty (%) | pull-down / load | delay (ns) | VDD current (uA) |
|---|---|---|---|---|
| x_ff_hot_low | 50.6 | 93.7 | 2.3 | 1.23 |
| x_ss_cold_high | 49.4 | 9.42 | 15.8 | 0.49 |
| x_ff_rescap_high | 50.3 | 58.6 | 1.4 | 1.50 |
| x_ss_rescap_low | 50.1 | 15.5 | 14.8 | 0.35 |

LDO loop (`signoff sim crossings/sylrosc.toml loop --corner ... --at code=0,63 --samples 0`,
2026-12-25, `make crossings` on the ladder of 0.774-1.069 V). Every crossing holds the margin. (On
the first ladder, 0.764-1.058 V, the margins were within 0.8 degrees of these.)

| crossing | code | load (uA) | ring (MHz) | offset at fb (mV) | phase margin (deg) | DC loop gain (dB) |
|---|---|---|---|---|---|---|
| x_ff_hot_low | 0 | 1.56 | 3.74 | -0.29 | 72.9 | 69.9 |
| x_ff_hot_low | 63 | 4.21 | 7.27 | -0.88 | 77.3 | 69.7 |
| x_ss_cold_high | 0 | 0.41 | 1.44 | +0.19 | 60.8 | 66.3 |
| x_ss_cold_high | 63 | 2.03 | 4.51 | -0.35 | 75.6 | 69.1 |
| x_ff_rescap_high | 0 | 1.57 | 3.74 | -0.23 | 77.0 | 70.9 |
| x_ff_rescap_high | 63 | 4.22 | 7.27 | -0.80 | 80.8 | 71.4 |
| x_ss_rescap_low | 0 | 0.41 | 1.43 | +0.12 | 57.9 | 65.3 |
| x_ss_rescap_low | 63 | 2.03 | 4.51 | -0.42 | 71.8 | 67.7 |

Start-up at code 63 (`signoff sim crossings/sylrosc.toml startup --corner ... --at code=63
--samples 0`, 2026-12-25, `make crossings` on the ladder of 0.774-1.069 V, extracted ring and level
shifter): every crossing starts cleanly.

| crossing | f_ref (MHz) | error after 20 us (%) | first period after rdy | CLK edges before ready | rail minimum (mV) | rdy (us) |
|---|---|---|---|---|---|---|
| x_ff_hot_low | 7.253 | 0.058 | 0.93 | 0 | -4.7 | 5.07 |
| x_ss_cold_high | 4.479 | 0.025 | 0.96 | 0 | -5.3 | 5.86 |
| x_ff_rescap_high | 7.246 | 0.064 | 0.94 | 0 | -4.8 | 5.62 |
| x_ss_rescap_low | 4.489 | 0.029 | 0.96 | 0 | -5.2 | 5.36 |

## Slow-settling case (design review R5)

`make slow-settling` plants `tests/faults/slow_settling.patch` (the OTA's tail mirror drawn 20 um
long instead of 2 um, a tenth of the tail current) in a copy of the project and runs the startup
bench at sf_cold, code 63, on the extracted ring and level shifter. Run of 2026-12-25: err_pct
7.02% against the startup row's 2% (caught), 10.99% by 10 us, rdy at 6.8 us, CLK 4.79 MHz over
the first 8 periods after 20 us against a settled 5.09 MHz. The first run of the target also
started the startup_mismatch row's five samples, which were stopped by hand; the target now
passes `--samples 0`.

## LDO benches (further failures)

**The loop bench took 11 minutes a run.** Cause: with the ring copy powered, the operating point
fell back to a transient operating point for the op and both AC runs. Fix: the copy's EN is
switched off before the AC; a run takes about 2.5 minutes.

**About 2.6 uA flowed for good after ready** through the timer comparator into the latched n1x.
Fix: header XC2H, off once ready.

**The start-up reference read f 0.43% high at code 63** (sf_cold). Cause: the settling sink was
sized from the old ring. Fix: C_RING 0.34 pF, a new f-law, and a 6 us settle for the reference:
0.09%.

**The hold bench failed at tt in its first whole run** (CI of 35d2704, code 36, 70 C, 1.98 V:
'Dynamic gmin stepping failed'), so drift and line had no figure at tt. Cause: the run check voided
any log with that line, though ngspice went on to true gmin stepping, which completed; the run's
frequency, 4.020 MHz, and rail were sound (rerun by hand on the CI's netlist). Fix: the check voids
a run when the last stepping method that ran failed, or when ngspice fell back to a transient
operating point; `tests/test_log.py` holds both logs. Rerun on the second ladder (`signoff sim
signoff/sylrosc.toml hold --corner tt --samples 0`, 2026-12-25): code 34, line 0.075%, drift 0.49%;
the point at 70 C and 1.98 V again needed true gmin stepping. The hold runs at the other four
corners finished in that CI run (22-24 core-minutes each).

With EN low the macro draws about 2.6 uA at ff_hot, mostly leakage of minimum-length logic pfets;
no row bounds it.

## Model

Figures from `signoff sim signoff/sylrosc.toml model --corner C --samples 0` (2026-12-25; extracted
ring and level shifter, the other blocks schematic).

**The first model ran 12-15% fast against the transistors** (the stage with the extracted ring's
mean loop-node wire alone: tt 13.26%, ss_cold 12.12%, ff_hot 14.31%, sf_cold 11.60%, fs_cold
14.90%, within the 15% of model_agreement by 0.1% at fs_cold). Cause: the stage that drives y also
drives the level shifter, which the characterisation left out. Fix: that stage is characterised a
second time with the listed level shifter on its output, and the ring's frequency is taken as
13 / (12/f + 1/f_driver). The level shifter alone lowers the estimate by about 3.3%.

**With the level shifter on y the characterisation failed at tt and fs_cold.** Cause: with ready
high the level shifter's latch has two DC states, and some phase points needed gmin stepping, so
the characterisation rejected them. Fix: ready is held low, so the clamp keeps the latch's input
low and it has one DC state. With it: tt 9.56%, ss_cold 8.48%, ff_hot 10.64%, sf_cold 7.96%,
fs_cold 11.13%. A looser grid refinement on that stage (5% in place of 1%) moved the results by
0.005% or less and cut the bench from about 4 to 2.5 core-minutes a corner.

**OpenVAF has no array parameters.** The 64 ladder ratios are 64 parameters, blended by smooth
windows in the code whose sum is exactly 1. Without a small leak term on the oscillator's states
ngspice warned of a singular matrix at zero amplitude.

## Trim logic and boot

**The RTL bench's flops were unknown at its start.** With RST_N held low from time 0 there was no
edge, so Icarus left the asynchronously reset flops at x. Fix: the benches drive RST_N and EN from
x to 0 at 1 ns. The RTL is unchanged, since the reset of a real flop is level-sensitive.

**A count of 55 was accepted when CLK started inside a window** (reset test), and bit 5 was kept
in error. Fix: a window opens only after CLK's own reset release has been brought back into the
REFCLK domain. A timeout that recounts when the handshake does not return was tried and removed:
it still missed a CLK that stops inside a window and restarts before the window ends (seeds 1, 4,
11, 12 and 13). In this macro CLK stops only with EN low, which resets the logic. A CLK that stops
while EN is high leaves the search waiting, with busy high and done low, until EN falls.

**The fault run of the RTL bench hung**, waiting for a seventh window that the faulty logic never
opens. Fix: the bench counts its waits in REFCLK periods and fails after 400.

**openroad crashed (exit 139) in `sta::max_fanout_violation_count`** on the routed database. The
count is left out of the flow's violations, and the constraints set no fanout limit.

**The boot run counted every REFCLK and CLK edge twice.** Cause: the adc_bridge gives an unknown
between in_low and in_high, and Verilog takes both 0 to x and x to 1 as rising edges. Each search
step took 6 REFCLK periods where the logic spends 12; the code came out right only because both
clocks were doubled. Fix: one threshold at VDD/2 (in_low = in_high).

**d_cosim maps a vector's bits to its node list most significant bit first.** A first boot deck
listed them least first: the logic's reset and clocks went to the wrong pins, and it never left
reset. A two-bit test could not tell the two orders apart, since both fitted it.

**`>` in a `.control` expression is an output redirect** ("ambiguous output redirect"). The boot
deck compares with `gt`.

**Planted circuit fault, checked before it was listed.** The stage's NMOS stack at L 1.2 for
2.2 um (`tests/faults/stage_short_nmos.patch`, schematic and drawing alike) on a patched copy:
`signoff sim signoff/sylrosc.toml trim --corner tt` gave 4.526 MHz at code 0 (frequency_tt
missed), with 7.04 MHz at code 32. The drawing stayed clean in DRC and LVS.

**From a VDD ramp with EN tied high, CLK runs up to 1.86 times fast for a few microseconds**
(`make datasheet`, VDD 0 to 1.8 V in 10 us, best code, 27 C: 7.0-7.5 MHz at its fastest at every
corner, the rail up to 1.31 V at ss_cold; every period within 2% by 12.8-14.7 us). The likely
cause, not traced node by node in these runs: while VDD is low the OTA cannot regulate, the rail
follows VDD through the pass device, and the loop-closed detector, which only asks that fb has
reached VREF, lets ready through while the rail is still high. Not mended: the datasheet tells the integrator to start the macro from EN once VDD has settled, which
gives at most 1.14 times the trimmed frequency on the first periods after ready.

**The flow passed with CLK constrained on a port that does not exist** (design review R32). The
report printed only the worst slacks, and STA made the missing clock a virtual one (STA-0366 is a
warning), so setup slack read 29515 ns and nothing failed. Fix: the report counts the clocks that
sit on a port, lists unclocked register pins and unconstrained endpoints (check_setup), and adds
both counts to flow.violations. The bench fails on any count of clocks but two and on a slack of
1e30 or more (STA prints an untimed pin's slack as inf). On the routed database of this flow with
the clock moved to a missing port (openroad with flow/report.tcl): 1 clock on a port, 20
unclocked pins, 22 unconstrained endpoints, and the bench stops with "the constraints put 1
clocks on the design's ports".

**The flow's slacks came from the Liberty wire-load model** (R33): the report extracted the
routed wires but never read them. Fix: write the SPEF and read it back, as the stock final report
does, and fail when more drivers than ports lack parasitics. `signoff sim signoff/sylrosc.toml
flow` (CLK at 125 ns, R35): 8 unannotated drivers of 13 ports, setup slack 118.7 ns
(ss_100C_1v60), hold slack 0.143 ns (ff_n40C_1v95).

**The trim logic clocked 18 flops at 4 MHz for good after DONE** (R42). Fix: an integrated
clock-gating cell (sky130_fd_sc_hd__dlclkp_1) on CLK, closed by DONE brought into the gated
domain through two flops, and any reset opens it. In the flow's power report (tt_025C_1v80, CLK at
4.00 MHz, REFCLK at 32.768 kHz, inputs static, the gate's output held still as the RTL bench
shows after DONE): 0.161 uA. With the gate's output left toggling, the same report gave
3.81 uA, 1.7 uA of it in the three clkbuf_16 that clock-tree synthesis puts behind the gate,
which run only during the search. The report leaves out the logic's CLK input net (7.7 fF of
pin and wire in the SPEF, 55 nA at 4 MHz and 1.8 V), which the macro's CLK driver charges and
which lies inside the 20 fF that the macro's current figures load CLK with. The first synthesis
failed because `cell` is a keyword of SystemVerilog, so the instance is named gate_cell.

**A copy of the logic without the acknowledge wait passed the RTL bench** (R37), because no case
stopped CLK inside a window with EN high. Fix: two cases stop CLK inside a window, then restart
it or drop EN, and check that the code and DONE hold while CLK is stopped. On a copy with the
wait removed (`tests/faults/trim_no_ack_wait.patch`, `python3 -m sylrosc.rtl`, seed 1): 137
failures in 1638 checks. On copies with READY ignored and with the gate held open: 13 and 82
failures.

**The boot row passed the logic's planted fault** (R34). Without the seventh step the search at
fs_cold ends on code 27 (-0.85%) against 28, and boot_trim allows one code. Fix: boot.search_error
compares the final code with the codes that the logic's own search can keep, computed from the
model's counts with the k+1 rule and a count within 1.1 of f times the window. At fs_cold the
counts are 968.28 (code 27) and 981.28 (code 28) against 977, so only 28 may be kept. On a copy
with `tests/faults/trim_no_nearer_step.patch` applied (`signoff sim signoff/sylrosc.toml boot
--corner fs_cold`): code 27, search_error 1 (boot_search missed) and code_error 1 (boot_trim
met). Without the patch: code 28 and search_error 0. Unpatched, every corner ended on the one code
that may be kept (tt 32, ss_cold 55, ff_hot 7, sf_cold 48, fs_cold 28, search_error 0). These
runs used the cells and drawn blocks of 0fc1cc9.

**The model's loop time constant used the typical corner's load at every corner** (R36): the
step from code 32 to 33 was loaded by sink_guess's tt estimate. Fix: the load is C.rail.f at code
32's rail with f from the corner's own fit. The boot runs printed tau 0.825 us (tt), 0.894 us
(ss_cold), 0.774 us (ff_hot), 0.885 us (sf_cold) and 0.845 us (fs_cold).

**The boot bench stopped with "ngspice exited 1" when /usr/bin came first on PATH** (R39): its
Icarus 12 wrote images that the Icarus 13 runtime of ngspice's d_cosim refuses, and said so only
in ngspice's log. Fix: the rtl and boot benches read the runtime's version from the libvvp.so
beside ngspice's d_cosim, check iverilog and vvp against it, and name the tool in the error. The CI script checks the same
with `python3 -m sylrosc.rtl --icarus`.

**READY in the boot deck** (R45). The model has no READY pin, so the deck drives the logic's
ready like EN, 2 us after it (model.MODEL_SETTLE), when the model's CLK swings in full. The
macro's own ready rises once its rail has settled, a few microseconds after EN, and the first
window opens at least 61 us later, so the boot time does not depend on this delay.

## The prediction within 10%

Figures from `python3 -m sylrosc.char --corner C` (27 C, rails 0.80, 0.90, 1.00 and 1.05 V, the
extracted ring's transient as the reference) and from
`signoff sim signoff/sylrosc.toml char --corner C --samples 0`, 2026-12-25.

**The one-mean-Co predictor was 8.5 to 12.2% fast** of the extracted ring (design review R18), close
to the 10% that the prediction row allows. Cause: it averaged the stage's capacitance, which
changes about two-fold with its state, and missed the ring's own wiring between stages.

- Attempt 1: one stage (x7) carved out of the flat extracted ring with its own wiring, the rest of
  the ring kept as a separate subcircuit; Co, Cin and both cross-capacitances on a 17 x 17
  (vin, vout) grid from pinned AC benches, and the 13 nodes integrated with the state's
  capacitance matrix; the current table held at its edge value outside 0..rail. Ratios to the ring:
  tt 1.001-1.015, ss_cold 1.005-1.022, fs_cold 0.998-1.005. Nodes kicked past a rail had no
  current pulling them back and sat at -100 mV, where the ring reaches -72 mV (tt, 0.9 V).
- Attempt 2, kept: the current table extended along its edge slope past the rails. Ratios
  1.010-1.036 at every corner and rail; the prediction row (`char.err_pct`, one mid rail of
  0.9 V) +1.50% (fs_cold) to +3.11% (ss_cold). Halving the grid moves f by 0.41% at most.

**One pinned copy per grid point took 15-25 s an analysis**, most of it in Sparse's reordering; KLU
alone still took 28 s for four cases on a 13 x 13 grid. Fix: one grid row per analysis, the row's
outputs on one shared source whose value changes between rows: about 2 s a case. Writing whole
plots made 196 MB of raw files a corner; only the pin currents are written now. BDF with block
sparsity was slower than RK45 with shorter chunks and one lookup for all five tables (40 problems
in 8.4 s against 31.6 s, within 0.03% of a tighter tolerance).

**The paper's own estimate** (supply swept at the switching point, its eqs. 9-12) lies between
-0.05 and +0.07 of the ring and changes sign from rail to rail: the mean Ro is -1.9 Gohm at tt,
0.9 V, because G < 0 at 17 of 25 supply points (design review R19).

**The ladder was not rewritten.** With the new predictor the whole macro's error, scaled from the
earlier +12% and +16% by the two predictors' ratio at each corner's 4 MHz rail (0.939 at sf_cold,
0.921 at ff_hot), is +5.2 to +6.9%. `python3 -m sylrosc.predict --jobs 2 --error 0.0515 0.0688`
(11 minutes) then gives a ladder of 0.7796-1.0657 V with a largest predicted step of 1.81%, inside
the committed 0.7740-1.0689 V (1.92%). The committed ladder keeps at least the margin that the new
prediction asks for, and its measured steps (trim_step, at most 1.78%) and headroom
(trim_headroom, 6 codes at ss_cold) stand, so no row or crossing was rerun for it. The same run
with the earlier error left at +12 to +16% would have moved both ends up by 24-32 mV.

**The model's f(rail) now comes from the new predictor.** Its ring frequency is the quasi-static
ring of the listed ring, slowed by the level shifter's share of the period (0.967-0.968 at tt)
from the one-mean-Co estimate of the stage with and without the level shifter on its output. The
model's error at code 32 fell from 8.0-11.1% to 1.5-2.9% (tt 2.39%, ss_cold 2.88%, ff_hot 1.70%,
sf_cold 2.62%, fs_cold 1.55%; `signoff sim signoff/sylrosc.toml model --corner C --samples 0`).
On the patched copy of the circuit fault (stage NMOS stack at L 1.2), with the earlier
one-mean-Co model, the model bench at tt gave 7.55 MHz at code 32 against 4.29 MHz on the
product: the fault moves the model's f(rail) by +76%, and the model follows it (7.4% from the
transistors), which is why the fault is aimed at frequency_tt.

## CLK gate and leakage (design review R27, R29)

Figures from `signoff run signoff/sylrosc_ls.toml` and `signoff sim signoff/sylrosc.toml idle` on
the level shifter as drawn, extracted.

**EN falling just after a CLK rise cut the high phase to a few nanoseconds** (R29). Cause: CLK
was NOR(x, enb), and enb followed EN at any time. The ls deck's eight-phase case on the former
level shifter (a copy with the new ports, tt) gave min_phase_ratio 0.025, a 3.1 ns high phase.
Fix: a latch on NAND(en, ready, pok), transparent while x is high (a low), gates CLK as an
integrated clock-gating cell does. Its gate output keeps the LDO on until the latch has closed,
so a ring stopped in a high phase finds CLK already gated. pok low pulls the latch closed at once
through its own PMOS and opens the keeper's pull-down. The latch's PMOS side is clocked by xb, an
inverter on x, because x falls within a nanosecond when a rises while x2 rises slowly through its
header. The keeper's NMOS side is clocked by x2: with xb there, the latch and the keeper would
each need the other's order of the x and xb tracks. Results at tt, fs_cold and ff_hot:
min_phase_ratio 0.950 to 0.989, clk_end_v at most 4.5 uV. On a copy of the deck at tt with pok
pulsed low for 140 ns inside a high phase, CLK fell 2 ns after pok, and the first high phase
after pok returned was a full one (131 ns).

**The drawn level shifter drew 0.90 uA at tt against 0.49 uA as a schematic.** Cause: about 45 fF
of switched wiring, mostly the x, x2, xb and header tracks, with x beside x2 and h1 beside h2 (nets
that switch in opposite senses) and the headers at the far end of the cell. Fix: no two such nets
are neighbours, the headers stand beside the pull-down pairs, the poly from a gate to its contact
is 0.35 um wide, and XMLC and XMKC (each in series with a device that is off whenever they hold
VDD) are 0.35 um long. The level shifter now draws 0.79 uA at tt and 1.06 uA at fs_cold, against
0.88 uA at fs_cold before the gate was added. The CLK edges are 2.7-4.0 ns (10-90%, 20 fF) against
0.9-1.3 ns at fs_cold before, because the NOR's PMOS are now 1 um long.

**L 1 um was not enough against the leakage with EN low** (R27). With the ladder's select
inverters and the level shifter's PMOS at 1 um, the idle deck (then averaging over 5-6 us) gave
131.6 nA at fs_cold (70 C, 1.98 V), the ladder 26 nA of it (4.3 nA a select inverter). An off pfet_01v8_lvt of W 0.42 at fs,
70 C, 1.98 V leaks 4.3 nA at L 1, 1.0 nA at L 2 and 0.4 nA at L 4, while two in series at L 0.35
still leak 107 nA. Fix: the select inverters' PMOS and the two level-shifter PMOS that are off with
EN low (XMBP, XMGP) are 2 um long. The ladder's string is unchanged: `python3 -m sylrosc.ladder
--table cells/sylrosc_ladder.spice` takes the rails from the committed file's table and gives the
same lengths.

**The current with EN low was still falling 5 us after power-up.** The power-on reset settles
slowly: at fs_cold, 70 C, 1.98 V the mean over 4-5 us was 22 nA above the mean over 5-6 us. The
idle deck now runs 12 us and averages over the last microsecond; settle_na, the previous
microsecond's excess, is -1.1 to -0.8 nA. Results (70 C, 1.98 V): tt 41.5 nA, ss_cold 34.1,
ff_hot 63.5, sf_cold 44.1, fs_cold 91.1. By block, from a copy of the idle deck with a supply for
each block: fs_cold 35.9 nA power-on reset, 44.9 nA LDO, 6.8 nA ladder, 3.5 nA level shifter;
ff_hot 46.2, 13.2, 2.6 and 1.6 nA.

## The README's command and CI within 170 core-minutes (design review R38, R43)

**`make run` simulated a netlist that the sign-off does not** (R38). Outside the sign-off tool the
Python benches included every block's schematic, and the ring's schematic lost its wire loads when
the ring was drawn, so `make run` at tt ended on code 16 against the sign-off's 34. Fix: the
benches take every block that the models configuration lists with a layout from
`build/extracted/` (made by `make extract`, which `make run` now runs first), ahead of the
schematics, and print each block's netlist on their first line. `make run` at tt on 0fc1cc9's
cells: code 34, 4.0227 MHz, the same as `signoff sim signoff/sylrosc.toml trim --corner tt`. On
3065b75's cells: code 34, 4.0247 MHz, 3.121 uA, the same as that commit's CI run.

**Speed changes tried against the 170 core-minutes**, each measured at one corner before it was
taken. Times are of one single-threaded ngspice run on this 8-core machine while other runs
shared it, so they compare within a row only.

| change | where measured | shift of the figures | time | taken |
|---|---|---|---|---|
| 5 measured CLK cycles in place of 10 (`macro.CYCLES`) | trim deck, tt, code 34 | f +0.005%, current -0.08% | 27.9 to 21.3 s | yes |
| the same | trim deck, sf_cold, code 63, rough sink | f +0.16% (rail still settling) | 35.3 to 28.9 s | yes |
| 2 us settling in place of 3 | trim deck, sf_cold, code 63 | f +0.9% (rail 3.6 mV high) | 40.8 to 28.5 s, with 5 cycles | no |
| 2 ns step ceiling in place of 1 ns | trim deck, tt, code 34 | f -0.03% | 27.9 to 29.6 s | no, no gain (trtol sets the step) |
| Gear integration | trim deck, tt, code 34 | f -0.20% | 40.9 to 49.6 s | no |
| device bypass (`.option bypass=1`) | trim deck, sf_cold, code 63 | f -0.24%, rail -0.9 mV | 28.9 to 20.0 s | no |
| the same | startup bench, tt, code 0 | err_pct 0.043 to 0.685% (the rail sags in the long run) | 191 to 154 s | no |
| trtol 2 in the start-up run only | startup bench, tt, code 0 | none to 4 digits | 191 to 183 s | no, no gain |
| trtol 3 in both start-up runs | startup bench, tt, code 63 | err_pct 0.035 to 0.059%, the 10 us figure 0.035 to 0.119% (edge noise) | 281 to 219 s | no |
| the trim bench's f at code 32 (`f_mid_mhz`, no row reads it) dropped | trim bench | none | one run less a search, most where the best code is far from 32 | yes |
| the level shifter's eight stopped copies in a bench of their own (`ls`), the duty and strength rows on `ls_duty` | `signoff run signoff/sylrosc_ls.toml` | none (the same rows met) | the 20 mismatch samples of each row no longer run the copies (0.4 core-minutes a run with them in the CI of 3065b75) | yes |
| the loop deck's transient stops at 2 us and five periods at a quarter below ss_cold's frequency at the code, not at 6.5 us | loop deck, ss_cold and ff_hot, codes 0 and 63 | none: phase margin 63.29-78.06 deg and offset -1.08 to 0.18 mV, as in that CI | 3.5 us in place of 6.5 us at code 63 | yes |

The clean-clone CI of 3065b75, alone on this 8-core machine, took 33 minutes, and its benches sum
to 181.0 core-minutes (ring 0.5, level shifter 9.5, macro 171.0): over the 170 allowed. The new
benches cost 8.9 (poweron), 0.4 (idle) and about 8 more in the level shifter's deck, whose eight
stopped copies ran in each of its 23 runs. The last two rows of the table above were taken after
that run. The clean-clone CI of f729b18, alone on the same machine, took 29 minutes, and its
benches sum to 169.6 core-minutes (ring 0.4, level shifter 2.2, macro 167.0): within 170, with
no margin. The level shifter's configuration went from 9.5 to 2.2 and the Miller-capacitor fault's
loop runs from 18.1 to 13.7; the hold and trim benches read 2.6 and 1.1 more than in the run
before, with no change to them (the machine's own spread).

The ladder's transmission-gate tree holds 252 of the macro's roughly 450 transistors and is static in
every transient. A tree of single NMOS switches ran the trim deck in 17.0 s against 23.0 s (tt,
code 34, rail +0.19 mV), but the specification names a transmission-gate tree, so it was not taken.

## Power-on reset, ready and node stress (design review R27, R28, R31, R41, R45)

Figures below come from `python3 -m sylrosc.startup` and `python3 -m sylrosc.poweron` outside the
sign-off tool, on the extracted ring and level shifter of build/extracted (the netlist line of
each run names them; the level shifter is the redrawn one with its gate output, which drives
the LDO's gate input), and from `benches/por.sp` behind the corner headers of `sylrosc.spice`
(`MC_MM_SWITCH=1` and rndseed 1-5 for the mismatch seeds), 2026-12-26.

**A POR of short lvt NMOS could not hold 1.2-1.55 V.** Two stacked NMOS diodes of L 4 and a
detector of L 2, against 10.5 nA, moved 0.43 V over the five process corners at 0 and 70 C
(1.25-1.68 V), against 0.35 V allowed. Cause: at about 0.1 uA a square the lvt NMOS's Vgs falls
by 0.7-0.8 mV/K and by 70 mV from ss to ff, and each device in the path adds that. A PMOS in the
path was worse (its Vgs moves 0.45 V over the same corners). Fix: two long NMOS (XD, L 140 and XM,
L 120) at 3-7 uA a square, where the lvt Vgs is nearly flat over 0-70 C, against 10.5 nA
copies of IBIAS. The POR then needs a valid IBIAS from 1.2 V; without IBIAS, pok would rise at
any VDD. Comparisons of MOS currents alone (a diode stack against a weaker device two diodes
up) tripped at 0.3-0.7 V, in proportion to absolute temperature, and were dropped. `benches/por.sp`: rising 1.357-1.487
V and falling 1.285-1.421 V nominal, rising 1.320-1.525 V and falling 1.237-1.459 V over five
mismatch seeds, hysteresis 54-86 mV, 26-60 nA at 1.8 V (five corners, 0 and 70 C each).

**pok was high from VDD 0.2 V to 0.8 V on a 1 us ramp** (the cell alone, tt). Cause: x, pulled up
by 10.5 nA only, lagged VDD, so the output inverter read it as low. Fix: 53 fF from x to VDD. On
1 us and 10 us ramps (tt, ff_hot, fs_cold) pok is now low from VDD 0.43 V and rises once VDD has
settled; below 0.43 V it follows VDD in part, where no gate of the macro switches.

**The first CLK periods after ready were 15% short at fs_cold, code 0**, with the ready timer made
2.5 times longer (4.5 us) as R41 proposed: 326, 339, 356, 369 and 376 ns against 382.4 ns settled,
first period 0.853 of the settled one, as before the change (0.852). Cause: not the rail, which
was 0.3% low at ready (0.7715 V against 0.7739 V running), but the ring, which starts from its
parked state faster and settles in about 2 us. Fix: rdy starts the ring as before, and READY
follows it by about 2.7 us (10.5 nA into 27 fF, from VDD to VDD/2). The longer timer was kept, so
the ring starts on a rail within 1% of its running value after the rise boost's overshoot.

**The R31 switches still lifted their nodes 100-200 mV above VDD** (fs_cold, first cut: n1x
157 mV, c2v 197 mV, c1o 113 mV, the headers' nodes 90-117 mV). Cause: a switch of L 1, which
R27 asks for, has three times the channel charge of one of L 0.35, and eni and the latch signal
switched in 3 ns. Fix: eni and lat rise through an always-on L 20 header in about 0.1 us, so a
switch turning off hands its charge back to VDD while it still conducts. The first try put the
weak L 20 device on the switching gate itself, and its gate charge coupled enb's rise onto eni
(eni 0.46 V and lat 0.59 V above VDD at EN's fall). EN's own edge coupled onto enb and ea
(161 mV, 160 mV), which now carry 53 fF each, and cl (157 mV once c1o's pull-up was made faster),
which carries 20 fF. XC1Q went from L 4 to L 2 (c1o 111 mV at EN's fall). The joints between the
series segments of the POR's long devices showed up to 1.9 V above VDD on a 1 us ramp, also with
a 0.2 ns step. They are not nets (each device is one long channel, cut at L 20 because the kit's
models end there), and the excess fell to 0 with 5 fF on each joint, so it is the model's charge
partition on a 0.5 fF node. The stress measure leaves such joints out.

**With EN low the LDO drew 61 nA at fs_cold, 70 C, 1.98 V** after every VDD-domain PMOS had gone
to L 1 (operating point of the LDO and POR alone, EN low). Cause: three PMOS widened to keep
their skew at L 1 (1 um and 1.2 um wide) leaked 11 nA each. Fix: 0.42 um wide again, with the
NMOS of the skewed inverter at L 6. With the final cells 48 nA (the pass device 18 nA of it, the
READY inverters about 12 nA) at fs, 14 nA at ff, 1.4 nA at tt, under 0.4 nA at ss and sf (70 C,
1.98 V), and the POR 29-44 nA. The whole macro with EN low (`signoff sim signoff/sylrosc.toml idle
--corner fs_cold,ff_hot --samples 0`, LDO, POR and ladder as schematics) drew 95.0 nA at fs_cold
and 64.8 nA at ff_hot (70 C, 1.98 V) against 100 nA: the POR's three 10.5 nA copies of IBIAS are
the largest share. An off
nfet_01v8_lvt of 0.42/0.35 leaks 3-22 pA at 70 C and 1.98 V (tt, ff, sf, fs), so the NMOS keep
L 0.35.

**Start-up and power-on after these fixes** (`python3 -m sylrosc.startup --corner C --code K` at
the five corners, codes 0 and 63; `python3 -m sylrosc.poweron --corner C --code 63` at tt, ff_hot
and fs_cold). Start-up: no CLK edge before rdy, shortest period after rdy 0.9947-1.0004 of the
settled one (ff_hot, code 63, lowest), highest internal node 62.8-76.3 mV above VDD (cl at every
corner), rail minimum -3.5 to -4.2 mV, error at 20 us at most 0.078% (sf_cold, code 63), rdy
5.3-9.3 us after EN. Power-on with a 1 us ramp, after the changes of the next paragraph: no CLK
edge while READY is low, shortest period 0.9968 (ff_hot), 0.9988 (tt) and 0.9991 (fs_cold) of the
settled one, error 20 us after VDD settles at most 0.051%, READY 11.5-15.1 us after the ramp
starts, highest node 61.6-74.0 mV above VDD. Through the sign-off tool the same figures came
again (`signoff sim signoff/sylrosc.toml poweron --corner tt --samples 0` and `startup --corner
fs_cold --at code=0`), and the loop at sf_cold (`loop --at code=0,63`) kept a phase margin of
65.3 and 80.8 deg and an offset of +0.15 and -0.49 mV. One run takes 3.2-5.1 minutes for the start-up bench
and 2.4-2.8 minutes for the power-on bench (single-threaded ngspice, reference run included).

**The first `make poweron-ramps` (code 63) found three faults, and the slow POR below.** READY was high from VDD 0.5 V to
0.74 V on the 10 us ramp at ss_cold, because t2's capacitor to vss held t2 low before XQR could
conduct; it now goes to vdd. ea, which floats while EN, pok and gate are high, stayed 267 mV above
VDD after VDD fell to 1.0 V in 1 us (tt); its capacitor now goes to vdd as well. At tt on the
100 us ramp READY fell for 10 ns just after it rose (97.80 us, VDD 1.76 V), because one inverter
turned the slow fall of t2 into a slow edge on a rising VDD; READY now comes through three
inverters. The start-up bench rerun on these cells at tt, code 63 and fs_cold, code 0 gave the
figures above again (shortest period 0.9986 and 1.0001, highest node 63.1 and 74.6 mV).

**The POR is slow, and a brown-out is caught late (not met).** On the cell alone (1 us ramp, then
VDD from its value to 1.0 V in 1 us for 20 us), pok rose 1.6-7.4 us after the ramp ended (ss_cold
slowest) and fell 10-21 us after VDD began to fall (fs_cold slowest, at the end of the dip). In the
macro (`make poweron-ramps`, final cells) READY fell 9.7 (sf_cold), 11.6 (ss_cold), 15.3 (tt),
18.3 (ff_hot) and 20.2 us (fs_cold) after VDD had reached 1.0 V, so CLK ran on for that long in
the brown-out. At ss_cold the dip began before READY had risen on the first ramp, and READY rose
at 21.3 us with VDD falling through 1.43 V. On the 10 us ramp at ss_cold READY came 20.4 us after
VDD had settled, so the bench found fewer than 9 CLK edges in its window and failed. Cause: s carries the gate of XM (0.42 x 120 um, about 0.42 pF) and only
the 10.5 nA sink discharges it, about 23 mV/us, and x rises at 10.5 nA into 63 fF. One attempt, XM
at L 30 (a quarter of the gate at four times the density), moved the threshold 0.2 V lower with
30% more spread (rising 1.165-1.331 V nominal) and was not taken. The fix left to make is a
larger discharge of s once VDD falls (for example a second sink switched on by the falling
edge), or a POR whose threshold devices are small and biased from a separate reference.

**Power-on ramps** (`make poweron-ramps`, code 63, final cells, 38 minutes with two runs at a
time). 10 us ramp: no CLK edge while READY is low, shortest period 0.9972-1.0001 of the settled
one, error 20 us after VDD settles 0.015-0.073%, READY 19.2-24.1 us after the ramp starts (tt,
ff_hot, sf_cold, fs_cold); at ss_cold the run failed as above. 100 us ramp: no early edge,
shortest period 0.968-1.0004 (the lowest at tt, ff_hot and fs_cold, where READY rises while VDD is
still rising, 85-98 us into the ramp), error 0.007-0.057%, READY at 85.1-113.9 us. Brown-out
(VDD to 1.0 V for 20 us and back): READY rose again after the dip at every corner, no edge while
READY was low, shortest period 0.9969-1.0004, error 0.028-0.073%. In the dip the timer node t and
its neighbours pd and xr, which hold their charge on capacitors to vss, stood up to 221 mV
(ff_hot) and 126 mV (fs_cold) above the fallen VDD; the other nodes stayed within 76 mV.

**The model and boot benches failed at sf_cold and fs_cold on the new level shifter** (clean-clone
CI of b2343a6). Cause: the model's level-shifter share characterises one stage with the level
shifter on its output, and a point whose operating point needs gmin stepping voids the sweep. The
former level shifter, held with READY low, clamped x2 low and had one DC state. The new one clamps
x high while READY is low, which leaves x2 floating whenever a is high, and with READY high its
cross-coupled pair and CLK gate latch needed stepping near mid-rail too (sf_cold and fs_cold,
`signoff sim signoff/sylrosc.toml model`, READY high with pok low: the same failure). With the
level shifter's VDD side unpowered, sf_cold and fs_cold passed and tt failed (2 points), and more
Newton iterations (`itl1=500`) did not help. Fix: READY and pok low (clamp on x, latch held
closed), and 1 Gohm from x2 to vss in the characterisation deck alone. At every corner
(`signoff sim signoff/sylrosc.toml model`): model_agreement 1.32-2.75%.

## Trim logic with a READY that falls (design review R57, R62, R63, R67)

The logic now takes READY low as a void step, not as EN low, and REFCLK is gated off inside it
after DONE as CLK is. READY clears its own synchroniser
at once (a dip shorter than a REFCLK period is still caught) and reaches the state machine through
one more flop, one REFCLK period ahead of the acknowledge of any window it spoiled. A step that
sees READY low goes to a wait state: TRIM holds, and if a window was open the CLK domain is held
in reset (flush), which clears its count and handshake. The step starts again once READY is back
and a flushed CLK domain has been seen in reset, so the next window waits for CLK to run. An
acknowledge that has not come by the fifth REFCLK period after the window shuts (it comes in the
third or fourth) voids the step the same way, so a CLK that stops for 500 us inside a window no
longer decides a bit. After DONE, READY is ignored. RST_N alone resets TRIM (to 32), EN low clears
DONE and BUSY and keeps TRIM, and a search loads 32 as it starts. The seventh step, the
synchronisers, the handshake and the CLK gate after DONE are unchanged. A CLK that stops and
restarts before the acknowledge's bound still gives a short count, as the timeout tried under
"Trim logic and boot" did; no case of the bench does that.

**Bench cases** (`python3 -m sylrosc.rtl`, seed 1, then seeds 2-9 on the same image, 0 failures each): READY
low at every code change (1-40 us, up to 3 us after the change, CLK gated by READY as in the
level shifter) at codes 34, 18, 63 and 0; READY low inside windows 2 and 7; READY low after DONE;
READY never high for 133 REFCLK periods (no DONE, TRIM 32, no unknown output), then high; CLK
stopped for 500 us inside windows 1, 3 and 7 with EN and READY high; EN low inside windows 1, 4 and
7 (TRIM kept, next search from 32); and the random cases, now over 12 events. A new check fails any
code change or DONE that follows a window during which READY fell or CLK stopped: 29 such windows
at seed 1, each voided. The bench makes 2877 checks. The former RTL fails it (READY low after
DONE: code back to 32 and DONE low, among others).

**Planted faults on patched copies** (both patches regenerated against the new RTL, seed 1,
`signoff sim signoff/sylrosc.toml rtl` in each copy): `trim_no_ack_wait.patch` 170 failures in
2892 checks (the stopped-CLK cases), `trim_no_nearer_step.patch` 71 failures in 2740 checks.
logic_bench missed and logic_reset met in both.

**The flow's idle current rose above 0.2 uA** with the new logic (`python3 -m sylrosc.flow`, two
cores). Attempts, with the same report (flow/report.tcl, three Liberty corners in the session as
before):

| attempt | flops | cells | idle_current_ua | hold slack (ns) |
|---|---|---|---|---|
| former logic (HEAD 827cdc2) | 65 | 481 | 0.1609 | 0.128 |
| READY handling added | 72 | 513 | 0.2103 | 0.128 |
| binary state (yosys had recoded it one-hot) and no register for code k, which TRIM and the step give | 63 | - | 0.2057 | 0.1145 |
| REFCLK gated after DONE (a second sky130_fd_sc_hd__dlclkp_1), its reset synchroniser on the ungated REFCLK | - | - | 0.1914 | 0.1635 |
| the reset synchroniser behind the gate too, since any reset clears DONE and opens it | 63 | 557 | 0.1568 | 0.0927 |

Cause: OpenSTA's vectorless report gives a flop a few nW of leakage or 14 pW depending on the state
probability it propagates, and the READY path, the flush flop and the one-hot state added flops it
counts at a few nW. With REFCLK gated, no REFCLK-domain flop and no REFCLK tree buffer toggles
after DONE. In the third attempt clock-tree synthesis balanced the ungated synchroniser against the
gated tree with three delay buffers (about 6.5 nW each), which the last attempt removed. The
report now expects two gating cells and holds both outputs still. Final: setup slack 120.18 ns
(ss_100C_1v60), hold slack 0.0927 ns (ff_n40C_1v95), 0 violations, 0.1568 uA.

**The model's READY** (model/sylrosc.va, a 14th pin after CLK). fb = beta.rail is compared with
a slow copy of fb (10 us) in a smooth window of +-12 mV, and READY is low while EN is low. A first
copy that simply followed fb raised READY at EN for 3 us before the rail moved, then dropped it for
8 us while the copy caught up with the rising fb. Fix: the copy rests at VREF while EN is low and
holds while fb is out of the window (a leak of 1e-3 keeps the operating point unique), so READY
first rises 2 us after EN, when fb is within 12 mV of VREF. A 16-code step (fb about 50 mV off)
takes READY low for 0.6 us; a one-code step (about 3 mV) leaves it high. CLK is not gated by the
model's READY, so the model bench's figures do not move.

**The boot run with the model's READY** (`signoff sim signoff/sylrosc.toml boot --corner C`):
READY falls two or three times in the search, at the largest code steps (16 codes move fb by
about 50 mV, one code by about 3 mV). Each of those steps is voided and repeated, and DONE comes
at 3.15-3.37 ms against 2.72 ms before. The run stops at 135 REFCLK periods (DONE at about 110;
all seven steps repeated would take about 130).

| corner | code (best) | code_error | search_error | READY falls | DONE (ms) | time (s) |
|---|---|---|---|---|---|---|
| tt | 32 (32) | 0 | 0 | 3 | 3.365 | 106 |
| ss_cold | 55 (55) | 0 | 0 | 3 | 3.365 | 103 |
| ff_hot | 7 (7) | 0 | 0 | 2 | 3.151 | 115 |
| sf_cold | 48 (48) | 0 | 0 | 3 | 3.365 | 108 |
| fs_cold | 28 (28) | 0 | 0 | 2 | 3.151 | 111 |

The times are wall-clock with two benches running at once. The d_cosim search itself took 53 s
at tt (51 s before, for 120 periods).

**One characterisation serves the level shifter's share** (R67). The model's f(rail) takes the level
shifter's share from two one-mean-Co estimates, the stage alone and with the level shifter on its
output. Both characterisations wrote the stage's static current table at five rails, and the
loaded stage's tables took 75 of its 96 s at tt: the level shifter's latch needs many Newton
steps at each of the 1089 points. Its input draws no static current, and the two tables agreed to
1e-12 A (of up to 5.9 uA) at every rail. Cut: the loaded stage runs its phase sweep alone and its
qs1 estimate uses the plain stage's tables from the same run. At tt, the bench's own figures with
and without the cut (baseline in the same hour, one other bench running beside it):

| bench at tt | time before (s) | time after (s) | figures before | figures after |
|---|---|---|---|---|
| model | 185.6 | 92.2 (74.1 run alone) | model_agreement 2.21115%, share 0.9652-0.9670, fit 0.0621% | 2.21115%, share unchanged to 4 digits, fit 0.0620% |
| boot | 193.3 | 106.1 | code 32, search_error 0, DONE 2.724 ms | code 32, search_error 0, DONE 3.365 ms (READY's repeats, 15 periods more in the run) |

The loaded stage's sweep fell from 96-103 s to 13-15 s, and the characterisation as a whole
(ladder to loop step) from 133 s to 46 s in the boot bench. model_agreement with the cut and the
model's READY: tt 2.21%, ss_cold 2.75%, ff_hot 1.43%, sf_cold 2.41%, fs_cold 1.32% (1.2-1.4
minutes a corner). A coarser rail grid for the share (0.9652 to 0.9670 over the five rails at
tt, 0.9647 to 0.9676 at ss_cold) would save about 8 s more a run and was not taken.

**Settled start of the model bench** (R68). Its transistor run is macro.simulate() at code 32, the
same deck as the trim bench's, so the .ic for the ready chain and the READY check at the start come
with the change to sylrosc/macro.py; the model bench has no deck of its own that starts settled.

## Level shifter and power-on reset for the supply events (design review R49-R53, R66)

Figures from plain ngspice decks in build/ls (the corner headers of `sylrosc.spice`, one thread),
from `signoff run signoff/sylrosc_ls.toml` and from `signoff sim signoff/sylrosc.toml`, 2026-12-26.

**pok cut a CLK phase** (R49). XMRS pulled the latch's output high at once on pok low, whatever
CLK's phase. Fix: XMRS and the keeper's pok device are gone, so pok reaches the gate only through
the NAND of the latch, which is transparent while CLK is low, as EN does. The ls deck with the
eight copies dropping pok in place of EN (schematic, fs_cold) gave min_phase_ratio 0.983 and
clk_end_v 0.5 uV, the same as for EN.

**XMCL fought the pull-down while READY was low** (R51). Fix: its gate is the LDO's new rdyv,
low only while the ring is parked, so x is left to the pair from rdy on. The benches tie rdyv
high, since their ring runs from the start.

**x carried 32 fF** (R52). Fix: x drives one inverter (xb, XMBP at L 2 as before) and XMP2's gate.
A second inverter gives xd, which clocks the latch and the keeper's PMOS and drives the NOR. The
extracted wiring on x fell from 11.5 to 5.6 fF, but the level shifter's deck at tt still draws
0.773 uA (0.741 VDD, 0.032 rail) against 0.79 before, because xd is a new switched net of about
15 fF. Split by supply device at tt: headers 0.19 and 0.16 uA (x and x2 with their crowbar),
XMBP 0.12, XMDP 0.11, the NOR's XMO1 0.19 (CLK's 20 fF). XMBP at L 1 saved 9 nA and XMBN at L 0.7
nothing, so both stay. In the macro (the settled deck of `sylrosc.macro` at code 34 with a 0 V
source on each block's supply, extracted ring and level shifter, final cells) the level shifter
draws 0.743 uA from VDD and 0.033 uA from the rail at tt (0.83 uA before) and 1.011 and 0.048 uA
at fs_cold, 70 C, 1.98 V (1.37 uA before). The aims of 0.68 and 0.97 uA are not met. The macro
draws 2.963 and 4.019 uA there, the ring 1.492 and 2.237 uA, the power-on reset 39.3 and 36.4 nA.
The EN-low state of the level shifter leaks 3.5 nA at fs, 70 C, 1.98 V: XMBP 1.0, XMGP 1.0 and
the NOR's PMOS pair 1.4 nA. XMGP at L 4 saves 0.6 nA but makes the cell 394.7 um2, so it was not
taken.

**XMIP leaked from the rail** (R53). At L 0.35 it took 288 nA from a 0.75 V rail at fs, 70 C with
a high, and at L 1 (W 0.84) 6.4 nA. Duty at fs_cold on 0.75 V went from 48.1% to 50.9% (schematic).

**Redrawn level shifter** (R66): two more tracks (xd, rdyv) and a block for the buffer, 28.46 x
12.96 um, 368.8 um2, DRC clean, LVS matched. `signoff run signoff/sylrosc_ls.toml`: PASS, duty
51.2-52.7% over tt, fs_cold, ff_hot and 51.6-53.7% over 20 mismatch samples at fs_cold on 0.75 V,
strength 5.70 (5.17 worst sample), min_phase_ratio 0.946, clk_end_v 4.5 uV, extracted wiring
53.7 fF. Beyond the specification (extracted, 0.75 V rail unless named): strength 4.2 at fs,
-40 C and 9.8 at fs, 125 C. Duty is 53.2% (fs, -40 C), 51.1% (fs, 125 C), 55.3% (ss, -40 C), 57.8%
(sf, -40 C, delay 50.6 ns), 53.5% (ss, 125 C), 51.2% (ff, 125 C, 1.1 V).

**A brown-out was caught 15-21 us late** (R50, por_brownout). The fast path had to cost almost
no static current, since the EN-low row had 5 nA left at fs_cold (70 C, 1.98 V). Four attempts:
- Attempt 1: a short NMOS copy XF of the stack diode (gate vdd, source s), its drain f read by a
  PMOS from f to s. No trip: f can rise only to VDD, and VDD - s is what shrinks in a brown-out,
  so f - s never reached a PMOS threshold.
- Attempt 2: f read by a PMOS from vdd (XK) against a 7.3 nA sink, a latch, and an NMOS that
  empties s. pok fell 0.9-2.4 us after VDD crossed 1.2 V on a fall to 1.0 V in 1 us (fs_cold
  worst). Three faults on the way. XK's and XF's gates coupled f to VDD, so XK stayed on until
  XFP had recharged f. Emptying s dumped XM's channel charge (about 0.1 pC) into x for about 1 us,
  so x fell back and pok went high again for 3.5 us. The 1:4 PMOS mirror that paid for the path
  raised XPU's current by 17-36% over the corners (thresholds up to 26 mV higher).
- Attempt 3: 32 fF from f to vss, the latch held until x has been high for about 1.5 us, pok
  pulled low directly from the latch, x pulled up by an NMOS follower and a PMOS of L 8 on a
  buffered k, XPU as 3.5 copies of an L 16 diode at a quarter of the old reference, XD lengthened
  to L 200 for its smaller share. Fall to 1.0 V: 0.28-1.28 us over the five corners, 0 and 70 C,
  nominal and five mismatch seeds. Fall from the corner's VDD to 1.19 V: at most 1.43 us, except
  fs_cold at 70 C (2.63 us) and ss_cold at 70 C (21.9 us), where XF still carried its 3.6 nA at
  the lower VDD, f did not rise and XK stayed on. Faults found and mended on the way: XFX of L 2
  leaked into x at fs, 125 C and raised the thresholds by 55-62 mV (L 8 on kk now). An L 1
  pull-up of the release timer leaked enough at fs, 125 C to hold the latch shut for good, with
  7.4 uA drawn (a stack of two L 2 now). XFX of L 8 on k slowed the fall of k by 0.6-1 us (it
  hangs on kk now).
- Attempt 4 (taken): XFP at 8 nA, with 5 nA more sink on s (XR3) so that XD keeps its share. XF
  now stops conducting at a smaller drop, and f rises twice as fast. With XKS at 7.3 nA, a fall to
  1.0 V was caught in 0.36-0.94 us (five corners, 0 and 70 C, nominal and five seeds) and a fall
  to 1.19 V in 0.25-1.47 us (nominal), but the EN-low row missed (below). XKS is 6 nA (L 10) in
  the end: 0.49-1.08 us to 1.0 V, 0.40-1.77 us to 1.19 V (ss_cold, 70 C the slowest), nominal,
  five corners, 0 and 70 C, pok never back high.

The POR now draws 39.3 nA at tt (35.7 before) and 36.4 nA at fs_cold, 70 C, 1.98 V (32.5 before).
por.sp (XKS does not move these): rising 1.337-1.521 V, falling 1.273-1.447 V, hysteresis
64-88 mV (before 1.320-1.525, 1.237-1.459, 54-86), 28-56 nA at 1.8 V. At -40 and 125 C (nominal,
five corners, XKS at 7.3 nA) rising 1.345-1.527 V, falling 1.305-1.459 V, hysteresis 40-74 mV (sf
at 125 C the least, 52 mV before), a fall to 1.0 V caught in 0.20-0.60 us at -40 C and 0.85-1.55
us at 125 C, and a dip to 1.0 V and back leaves pok high again at every corner and temperature
tried. No trip on 100 mV in 1 us in either direction at 1.62-1.98 V (five corners, 0 and 70 C),
nor on 200 mV (1.82 to 1.62 V) at ss_cold and sf_cold. A faster fall of more than about 0.25 V
within the range can fire the path: 1.98 to 1.72 V in 1 us does at sf_cold (0 C), and pok then
stays low until s has recovered.

**In the macro** (`python3 -m sylrosc.poweron --code 63 --dip LOW,LENGTH` on the extracted ring
and level shifter, with the LDO of this branch, whose READY does not yet fall with pok): at tt,
VDD to 1.0 V for 20 us, READY fell 0.81 us after VDD crossed 1.2 V (15.4 us before), the last CLK
edge came 0.17 us before it, and no CLK phase after the first READY was shorter than 0.463 of the
settled period, the low phase of CLK's own duty at code 63. At fs_cold, 1.98 V to 1.3 V for 50 us
(R49's case), READY fell 1.13 us after VDD reached 1.3 V (20-27 us before), with the same shortest
phase, 0.464. Both runs: no CLK edge while READY was low, READY back after the dip, shortest
period 0.9987 and 0.9989, error 0.024% and 0.013%. In the 1.3 V dip the POR's x stood 108 mV
above VDD at its highest, as the latch released, a node the enable rows do not reach (the LDO's
t, pd and xr stood up to 221 mV above VDD in the earlier dips). The EN-low row (`signoff sim
signoff/sylrosc.toml idle`) gave 100.3 nA at fs_cold with XKS at 7.3 nA, and 99.17 nA with XKS
at 6 nA (before 95.0), so it is met by 0.8 nA. XKS at 4.5 nA would leave about 1.6 nA, with a
fall to 1.19 V at ss_cold, 70 C caught in 2.04 us.

**A dying VDD and the gate.** The gate closes only in a CLK low phase, so a ring that stalls in a
high phase keeps it open, and the LDO on. At ss_cold, code 0, with VDD taken to 0.7 V (attempt 3's
reset), the rail sagged to 0.45 V, CLK stayed high for 5.8 us with the gate open, then the ring
moved, the gate closed and the rail went to 0 V; after the dip the macro started again. With VDD
lower still the ring may stall for longer. Nothing is then clocked, and on VDD's return the ring
runs again and the gate closes in its first low phase while pok is still low.

**Rows kept, final cells** (`signoff sim signoff/sylrosc.toml BENCH --corner C --samples 0`):
startup at fs_cold, code 0: clk_before_ready 0, startup_overshoot 73.7 mV, shortest period
0.99999, rail minimum -3.7 mV; at tt, code 63 (attempt 3's reset): 0 edges, 62.1 mV. poweron at
fs_cold, code 63: no early edge, shortest period 0.9990, error 0.013%, READY at 15.1 us. idle
99.17 nA at fs_cold. The hold bench (hold_current) was not run.

## Supply rejection, rail window and READY (design review R30, R46-R51, R55, R64)

Figures below come from `signoff sim signoff/sylrosc.toml loop` at one corner and code each, and
from scratch decks that were not committed: the LDO with its ladder and a fixed load of the loop
bench's mean current and capacitance (operating point, Middlebrook loop gain and rail/VDD), the
macro from a settled start with a PWL on VDD (extracted ring and level shifter), the LDO with its
ladder and a resistive stand-in for the ring (window timing), and the two window comparators
alone (thresholds, `MC_MM_SWITCH=1`, seeds 1-10); 2026-12-26.

**The pass gate was tied to the rail, not to VDD (R30): rail/VDD +0.2 to +0.8 dB near 500 kHz.**
Cause: the Miller capacitor holds pg to the rail, so every step of VDD lands on the pass
device's Vsg until the 0.2 uA OTA slews it back. Attempts, each with its worst rail/VDD over
1 kHz-10 MHz at tt and sf_cold, codes 0 and 63, from the fixed-load scratch deck:

| attempt | rail/VDD | phase margin | note |
|---|---|---|---|
| Miller Cc kept, 0.1-1.8 pF from pg to VDD | -0.4 to +2.4 dB | 67 down to 32 deg | the capacitor undoes the pole split |
| Cc into the source of a PMOS cascode on the mirror | +11 dB | 87 deg | that node follows VDD, so Cc carries VDD's ripple into pg |
| feed-forward, 1.3 pF from the mirror diode to vss | -3.4 dB | 59 deg | the 0.1 uA diode has too little bandwidth |
| NMOS cascodes on the pair, gates on VREF, Cc into n2c, 0.2 pF pg to VDD | -16.6 dB | 57 deg | larger cascodes gave -6 to -13 dB |
| the same with Cc 2.6 pF, 0.81 pF pg to VDD, PMOS self-cascode mirror | -16.3 dB at ff_hot, -19.9 to -23.8 dB elsewhere (ten cases) | 66-80 deg | taken |

The last is cascode compensation: Cc feeds the rail back into a low-impedance node of the OTA's
output branch, so pg sees only VDD through XCV and keeps the pass device's Vsg still. It works
best with the cascodes small (W 7 L 0.5), which leave the pair 25-60 mV of Vds. That costs loop
gain (56.3 dB at ss_cold, code 0) and systematic offset (up to 1.2 mV, ff_hot). No current was
added. With the window on fb, the fixed-load scratch deck gives -20.3 to -23.3 dB at tt,
sf_cold, ss_cold and fs_cold, codes 0 and 63, and -17.8 dB (code 0) and -18.1 dB (code 63) at
ff_hot, where the row stays missed; phase margin 59.1-73.3 deg, UGF 0.07-0.12 MHz. The loop
bench gives psrr_db -20.3 dB, phase margin 65.9 deg and offset 0.09 mV at tt, code 0, and
-20.7 dB, 70.1 deg and -1.03 mV at tt, code 63. At 1.62 V and code 63 the rail stays in
regulation (sf_cold 1.0671 V, ss_cold 1.0673 V against 1.0674 V).

**VDD events (R47, R48).** On the macro from a settled start (tt, code 63), with the old LDO a
step of VDD 1.80-1.70-1.80 V in 1 us moved the period by up to 11.6% and the return from a 10 us
dip to 1.0 V gave periods down to 0.433 of the settled one (rail 1.69 V) with READY high
throughout. With the cascode-compensated loop alone the step moved no period by more than 0.6%
and a 5 us dip to 1.3 V by at most 2.8%, but the return from 1.0 V still gave 0.447 (rail
1.65 V): in the dip the loop pulls pg to about 0.2 V, and XCV carries that 0.8 V deficit up
with VDD. A pull-up on pg driven by the window's upper comparator (XPGU) was tried for the slew
on a large error and dropped: the comparators need 1-2 us, so it turned the pass device off
for too long and the rail fell to 0.49 V (scratch deck, tt, code 63). The window now takes READY
low instead, and CLK stops, while the rail recovers.

**Rail window (R47, R64).** Two comparators hold READY low while fb is more than about 14 mV
from fs, a slow copy of fb taken while the rail settles at each enable. The first cut set each
comparator's offset with a 1.45:1 pair in weak inversion: 12.0-23.9 mV over the corners at 0 and
70 C, because the offset is the slope factor times kT/q. A half tail through a res_high_po in the
degenerated source gave 13.6-21.3 mV, then 12.0-18.6 mV with tails of L 4 (the L 2 ones, at
W 0.84, did not follow IBIAS), and 13.1-15.8 mV nominal over the five corners with tails of L 8,
pairs of 14/8 and a mirror of 0.42/40 (mismatch, ten seeds: 12.1-17.9 mV at tt, 15.0-19.2 mV at
fs, 70 C). The spread is about 1.5 mV a sigma, so 5 sigma reaches 6-21 mV, not inside 8-20 mV.
The comparators' mirror nodes carry about 0.3 pF at 12 nA, so with the tails switched on at the
latch they tripped falsely for 2-3 us after READY rose; they now run from eni and have settled
by then. A mirror of 0.42/40 in strong inversion (for offset) left too little swing on ou and
ol, and READY rose once with fb 64 mV out of the window: the mirror is 1/20 again. At each
enable ou and ol rose up to 409 mV above VDD about 1 us after EN at fs_cold, with the rail's rise
on the inputs and also with the inputs held at VREF (the cause was not found); 50 fF to vdd on
ou and ol held them to 130 mV, and 100 fF is now fitted. The switch XWS1 that ends the tracking
was first L 4, and its channel charge left fs about 10 mV below fb; it is now L 0.35 (fs within
4 mV of fb at READY, the rail still settling), and XWS2 too (wm went to -0.49 V at EN's fall
with L 4). After the tracking, fs is held by XWT (gate on VREF), a leakage-class path that the
simulator puts at 7-8 Gohm (gmin-limited) and 0.6 Gohm at fs, 125 C; the value of fs over
seconds in silicon rests on that leakage balance and was not simulated. fs also follows large
excursions of fb by a third, through the comparators' gate capacitance, and returns with them.
Final window (mirror 1/20, 100 fF on ou and ol, 50 fF on du and dl, all to vss): thresholds
14.1-17.2 mV nominal over the five corners, 10.3-17.0 mV over eight mismatch seeds at tt (about
1.8 mV a sigma, so 5 sigma spans 5-24 mV and the 8-20 mV band is not held). Its current is
71-81 nA at the five corners with the tails on, against an aim of 0.1 uA, and none with EN low.

With the window, on the macro (settled start, code 63): the step moved no period by more than
1.0% at tt and 0.9% at fs_cold, and READY stayed high; the dip to 1.3 V for 5 us gave periods of 0.969-1.026 of the
settled one with READY high (the rail moved -1.0% to +1.7%); the dip to 1.0 V for 10 us took
READY low 1.45 us (tt) and 1.15 us (fs_cold) after VDD reached 1.0 V (the rail 8% low, periods
longer), CLK stopped with no edge while READY was low, the rail rose to 1.65 V (tt) and 1.86 V
(fs_cold) on VDD's return, and READY came back 10.0 us and 13.3 us after VDD had (the window
timer's 2.3 us included). These runs predate the 50-100 fF on the comparators' nodes, which slow the window: on the
resistive-load deck (tt, code 63, 50 fF) READY then fell 5.1 us after VDD reached 1.0 V and came
back 12 us after VDD's return. The pok-low path was not exercised:
the reset did not trip in these dips. CLK's shortest phase, 0.36-0.40 of the settled period,
came during VDD's fall and at 1.3 V with the rail steady, where the level shifter's duty moves
(its settled low phase is 0.455).

**READY after EN at 125 C (R51).** At fs, 125 C, 1.8 V, code 34 the chain never latched in 30 us:
n1x stayed at 1.75 V although the timer node t had reached VDD. Cause: the comparator's 10 nA
tail (XC2S) against the leakage of the L 1 switch XMPE that holds n1x high while eni is low. The
same leakage on pg (switch XMEP) left fb 16 mV low, and on t2 (XQR) it held READY 15 us behind
rdy against the 10.5 nA sink. Fixes: XC2S at 40 nA, a second switch in series with XMEP and with
XMPE, two devices in series for XQR, and 40 nA into 105 fF for t2 (and for the window timer t3),
so that READY still follows rdy by about 2.7 us at 27 C. After them (macro, EN at 10 ns): fs,
125 C, 1.8 V, code 34: rdy at 10.1 us, READY at 14.4 us, CLK at 14.5 us, the rail 1.3% low
(0.8958 V against 0.9079 V); ss, -40 C, 1.8 V, code 32: rdy at 15.6 us, READY at 20.5 us, CLK at
20.8 us. Both runs predate the last three changes (vcg, XWT through XWS2, the window's caps).

**rdy below VSS (R55).** 150 fF from rdy to vss (XCRD) hold n1's kick through XMRN and XMRP:
rdy's lowest value over both enables is -23.6 mV at fs_cold, code 0 and -22.2 mV at tt, code 63
(start-up bench), against -0.30 V before.

**EN-low current rose with the new OTA** (idle bench, fs_cold, 70 C, 1.98 V): 115.7 nA against
95 nA before. Cause: with the cascodes' gates on VREF, the pass gate's pull-up fed 8.5 nA through
XM2C into the off tail, and the window's NOR stacks of L 1 leaked about 3 nA each. The cascodes'
gate vcg is now switched to vss while eni is low: 106.3 nA, so the row (100 nA) is missed by
6.3 nA. NOR PMOS of L 2 gave 102.0 nA but put lbq 145 mV above VDD at EN's fall, and were not
kept. Switching vcg costs a kick at EN's fall: n2c, tail and the boost's stack nodes bb2 and bb3
went to -0.42 V (fs_cold, code 0). Neither is mended here.

**Nodes beyond the rails at an enable** (scratch deck, fs_cold, code 0, enable and re-enable, every
internal net of the LDO and the reset, final cells). Above VDD the highest are ou 98 mV, cl 72 mV,
dl 71 mV and n1x 68 mV (n1x went 105 mV above VDD with the second switch in series with XMPE;
20 fF on n1x holds it), so the start-up row's 100 mV is met with little margin. Below VSS, at
EN's fall: n2c -428 mV, tail, bb2 and bb3 -424 mV (the vcg switch above), and the tail nodes of
the detector and timer switched by eni, c2e -189 mV, xr -184 mV, c2s -172 mV, sk2 -127 mV
(not measured on the former LDO). A start-up row that counts both rails will fail on them until
they are mended.

## EN-low leakage and kicks at EN's edges (design review R27, R31, R55)

Idle figures come from `signoff sim signoff/sylrosc.toml idle` (fs_cold unless named, 70 C,
1.98 V). Kicks come from the start-up bench at fs_cold, code 0, and from a shortened copy of its
deck (enable, EN low at 13 us, before READY, re-enable at 15 us), which was not committed.
Device currents come from a copy of the idle deck with a 0 V source on each block's VDD pin.

**EN-low current.** On the cells of 41bea3d the bench gave 110.1 nA: LDO 60.2 nA, reset 39.6 nA,
ladder 6.8 nA, level shifter 3.5 nA. The LDO's share with EN low:

| devices | state | current |
|---|---|---|
| XMP (pass device) | pg at VDD, rail held at vss | 17.8 nA |
| XSN, XRYP, XR1P, XN1P, XC1IP (L 1) | off, VDD across | 4.3 nA each |
| XEIP, XLAP behind their L 20 headers | off, VDD across | 4.1 nA each |
| XUBQ + XUBP, XLBQ + XLBP | stack, ou and ol drift to 1.0 V | 3.0 nA each |
| XU3, XU4, XL3, XL4 (window mirrors) | diodes, the sinks are leakage | 4.2 nA in all |
| XW3Q + XW3R | stack of two L 1 | 1.4 nA |

This was the untraced part of the earlier figure: the window's mirrors and NOR stacks. An off
W 0.42 pfet_01v8_lvt at fs, 70 C, 1.98 V leaks 4.3 nA at L 1, 2.4 nA at L 1.5, 1.0 nA at L 2,
0.40 nA at L 4, and 1.4 nA as two L 1 devices in series.

| change | idle | note |
|---|---|---|
| none (41bea3d) | 110.1 nA | |
| XN1P, XC1IP, XR1P at L 2; XUBP, XLBP at L 2 | 100.2 nA | the NOR's ou-side devices gave nothing |
| XUBQ, XLBQ at L 4 with 20 fF on ubq, lbq; XRYP at L 2 | 91.2 nA | lbq 200 mV and cl 117 mV above VDD |
| XC1IP back to L 1, a header off with EN low on the window mirrors | 91.9 nA | ff_hot 67.5 nA |
| header removed, kicks mended (below) | 94.6 nA | ff_hot 70.6 nA, tt 45.0 nA |

XC1IP at L 2 was dropped because it slowed cl at the loop's close, so the boost ended later and
the rail overshot more. The header on the window mirrors was dropped because du, ou, dl and ol
then start an enable near vss at 27 C, and the window stays open until its 12 nA mirrors have
recharged 100 fF. XSN (the pass device's replica) and the pass device keep L 1.

**Kicks at EN's edges.** The -0.44 V on n2c, n1c, tail and the boost's stack came from the rail's
discharge at EN's fall, not from vcg's own edge: with vcg at vss and the tail off, n2c floats
and follows the rail through Cc (2.6 pF), and n1c follows fb through XM1's gate. Worst excursion
on the shortened deck:

| cells | above VDD | below VSS |
|---|---|---|
| 41bea3d | ou 97 mV | n2c -443 mV, c2e -189 mV, xr -179 mV |
| idle changes only | lbq 200 mV, cl 117 mV | n2c -442 mV |
| enb's rise slowed (L 20 header on the AOI), eni's fall slowed (L 20 footer), XN2Z on n2c, 53 fF on cl, 20 fF on xr | ou 102 mV, lbq 84 mV | n1c -206 mV, nx -120 mV, n2c -108 mV |
| XMRD at L 4 (rail's discharge 21 ns to 0.23 us), XN1Z on n1c, 20 fF on nx, 53 fF on ubq and lbq | ou 106 mV | bb2 -52 mV |
| XC1IP at L 1 with 20 fF on cl again, header on the window mirrors | cl 66 mV | bb2 -45 mV |

The start-up bench (fs_cold, code 0) then found gate 119 mV above VDD, the level shifter's
inverter kicking its output through its Miller capacitance as the gate closes (127 mV on the
idle changes alone, so it was there before), and q1 at -80 mV. 20 fF on each holds them
(gate 63 mV). Without the mirror header ou went to 104 mV, and 120 fF on ou and ol (100 fF
before) was fitted. Start-up bench, fs_cold, code 0:

| cells | overshoot | err | first ratio | early edges | min period | rail min |
|---|---|---|---|---|---|---|
| idle changes only | 428 mV (n2c) | 0.059% | 1.001 | 0 | 1.000 | +0.07 mV |
| with the mirror header | 119 mV (gate) | 0.059% | 1.009 | 0 | 1.000 | -0.68 mV |
| without it, 20 fF on gate and q1 | 104 mV (ou) | 0.085% | 1.013 | 0 | 1.000 | -0.70 mV |
| the same, 120 fF on ou and ol | 83 mV (ou) | 0.059% | 1.013 | 0 | 1.000 | -0.70 mV |

Below VSS the worst is now bb2 and bb3 at -43 mV, then c2e and c2s at -38 mV. The loop bench at
sf_cold, code 0, with XN1Z and XN2Z on the OTA's nodes gives a phase margin of 63.1 deg, psrr_db
-20.7 dB and an offset of 0.35 mV. enb now rises in 0.15 us and eni falls in 43 ns (7.6 ns and
2.2 ns before), and the rail falls to a tenth in 0.23 us (21 ns). With EN low XMRD still holds
the rail at 0.4 mV (fs, 70 C). Note that the bench's seeded ring state now holds the rail at
0.10 V at the first enable (0.013 V with XMRD at L 0.35), and the rail then peaks at 1.16 V
against 1.08 V before READY. The re-enable's rdy comes 11.1 us after EN (5.5 us before), as at
the first enable, because the re-enable no longer starts from nodes left below vss.

Not run: the start-up bench at code 63 and at the other corners, the supply events (tt and
fs_cold, code 63) and the loop at the other corners.

**READY never rises at tt, code 0 (found here, not mended).** On the start-up bench at tt,
code 0, the first enable gives no CLK edge before EN falls, on the cells of 41bea3d and on these
alike, so the bench exits with "0 CLK edges". rdy rises at 4.7 us with the rail at 0.54 V, in
the undershoot that follows the start-up overshoot (1.18 V at 2 us). fs tracks fb down to
0.456 V until READY would rise, and is then held, while fb returns to 0.600 V. The upper
comparator stays tripped (ou 0.15 V), so inw stays low and READY never rises.

## Supply events, temperature extremes and the settled start (design review R47-R55, R67, R68)

**The events bench.** The supply events run on from the settled end of the start-up bench's
re-enable at tt and fs_cold, code 63 (`sylrosc/events.py`, `python3 -m sylrosc.startup
--events ci`): VDD 100 mV down in 1 us and back with 5 us at each level, a dip to 1.0 V for
10 us and one to 1.3 V for 5 us, each with 1 us edges and 20 us after each dip. VDD and the pin
drivers' supply move together. The step follows the corner's own VDD (1.8 to 1.7 V at tt, 1.98
to 1.88 V at fs_cold). CLK and READY are read against the moving VDD (half of it). The
excursion rows of the start-up (above VDD, below VSS) and its rail minimum stop where the
events begin, because a node that holds its charge while VDD falls is no stress. On the cells
before this issue's repairs (tt, code 63) the sequence gave a shortest period of 0.433 of the
settled one and a shortest phase of 0.162, and READY never fell in the dip to 1.0 V. The 14 us
first allowed after each dip was too short: READY came back 16 us after VDD at tt and fs_cold,
so the recovery is 20 us. A run ending 4 ns before the sequence did (the stop time printed to
four digits) was refused by the bench's own check, and the stop now has 0.2 us to spare.

**The extremes bench.** `python3 -m sylrosc.extremes` starts the macro from EN at code 32 from a
seeded random ring state at a temperature beyond 0-70 C and prints READY's delay, CLK's
frequency and the supply current over the last five cycles before 26 us. The rows are the two
worst cases (fs at 125 C, ss at -40 C). On the cells before this issue's repairs, ss at -40 C
gave READY 12.8 us after EN, 2.40 MHz and 1.93 uA.

**The settled start (design review R68).** Every settled run (trim, hold, the model's
transistor run, the references of the start-up and power-on benches) now sets the LDO's ready
chain, its rail window's comparators and slow copy, rdyv and rdy by `.ic`, and prints READY at
20 ns; it fails where READY is not high. The mismatch draw of the finding (ss_cold, sample seed
70010, code 55) was not rerun: it needs the 20-sample trim run at ss_cold, about 30
core-minutes.

**Current by block.** `make budget CORNER=C CODE=K` runs the macro with a 0 V source in each
block's supply pins. On the cells before this issue (tt, code 34): ring 1.492 uA, level
shifter 0.794 + 0.043 uA, ladder string 0.454 uA, LDO's own 0.202 uA, reset 0.036 uA, IBIAS
0.1 uA, 3.121 uA in all, as the sign-off notes had it.

**Settled runs sized from a nearby run.** A settled run with a nearby run's frequency stops at
the cycles it needs at 0.9 of that frequency instead of at 3 MHz: 7% fewer iterations a hold
run, no figure moved (a survey of the hold, power-on and trim benches at tt, in copies of their
decks). Three measured cycles (about 18%) and shorter settling (17-26%) moved the line figure
by 15-150% of itself and were not taken.

**The power-on reset's DC sweeps.** On the reset with its fast path, `benches/por.sp`'s DC
sweeps flip between the two states from point to point between 1.37 and 1.43 V (tt), because the
fast path's latch has two DC solutions there, so its rise and fall figures (and a negative
hysteresis) are not thresholds. The brown-out copy in the same deck is a transient and holds.
The thresholds quoted for the new reset come from its designer's transient ramps. A bench that
ramps VDD for the thresholds is left to do.

**A 4 Mohm ladder string (design review R54), one attempt, not taken.** The generator's string
went from 2 to 4 Mohm with the same taps (drawn ratios within 6e-6). The loop at code 0, the
least load (`signoff sim signoff/sylrosc.toml loop --corner sf_cold,ss_cold --at code=0`), lost
its margin: 47.6 deg at ss_cold (59.1 deg with 2 Mohm) and 51.0 deg at sf_cold, and the supply
rejection fell to -18.5 dB at sf_cold. The fb node's pole moves down with the string's
resistance, onto the cascode-compensated loop's crossover. The string stays at 2 Mohm, and the
0.23 uA it would have saved is still spent, so the stretch row stays missed (3.136 uA at tt).

**The re-enable threw the rail to 1.62 V (tt, code 63).** In the first run of the supply events
on the merged cells, the start-up bench's re-enable (2 us after EN fell) sent the rail to 1.62 V
within 0.4 us; the ready chain latched on the rail's way back down (0.65 V), READY rose with the
rail at 0.77 V, the rail window then held READY low for good (its slow copy had been taken on
that wrong rail), and every start-up row at tt, code 63 went unmeasured. The first enable, from
the operating point, was clean. Cause: with the cascodes' gate on vss while EN is low, n2c
floats, and the rail's discharge pulled it through Cc to -0.42 V; at the next enable XM2C,
with its gate back on VREF, pulled pg to vss at once. Fix: n2c and n1c held at vss while EN is
low (XN2R, XN1R). The same run then gave t_rdy2 10.7 us, an error of 0.09% at 20 us and a
first period of 1.01 (`python3 -m sylrosc.startup --corner tt --code 63 --events none`). n2c
still went 233 mV under VSS at EN's fall.

**The rail window's slow copy held READY low for good, and was taken out.** The window first
compared fb with fs, a copy of fb taken at each enable and held from READY's first rise, so that
the OTA's offset would drop out. Whenever the ready chain latched on an unsettled rail, the copy
was taken there: at the start-up bench's re-enable (tt, code 63, before the fix above) and at
the first enable at tt, code 0 (rdy at 4.7 us with the rail at 0.54 V in the dip after an
overshoot to 1.18 V; fs followed fb to 0.456 V and held there while fb went back to 0.600 V).
READY then never rose, and the bench measured nothing. The window is now referenced to VREF:
READY waits for fb within about 14 mV of VREF however the ready chain latched, and a held copy
can no longer be wrong. The OTA's offset (within 1.2 mV systematic, about 2 mV a sigma) now adds
to the window's own spread, which already missed the 8-20 mV band at 5 sigma.

**The clean-clone CI of ed0034f (43 minutes, 271.4 core-minutes) ended SIGNOFF FAIL.** The
rows it failed were not yet in `signoff/pending`; they are listed there now, and the commits
after it change only documents, tests and that list. What it showed:
- sf_cold: the start-up bench gave no figure at codes 0 and 63 and in both mismatch samples. At
  code 0 READY rose at 11.5 us, fell at 13.5 us (the rail window) and rose and fell twice more;
  at code 63 READY never rose and CLK gave one edge. The new loop's start overshoots and dips
  back (1.18 V then 0.62 V at tt, code 0, in the dip of the supply events too), the ready chain
  can latch on that unsettled rail, and the window of about 14 mV on fb trips during the slow
  recovery of the cascode-compensated loop at its least load. Not mended: the start-up's
  overshoot and the window's width against the loop's settling are the next work on the LDO.
- ss_cold: the model and boot benches failed, one point of the level shifter's phase sweep at
  rail 0.754 V needing gmin stepping (the redrawn level shifter, with rdyv low in the
  characterisation deck). Its log (`char_ls_phase0.log` of the model run) shows dynamic gmin
  stepping started and completed at two points; the characterisation rejects any point that
  needed stepping (design review R2). Not mended: a hold of the new level shifter's undriven
  node in the characterisation deck alone, as x2 got its 1 Gohm before, is the first thing to
  try.
- ss_cold, mismatch sample 2: headroom 3.03 codes (4 asked; 5.14 before). Not traced.
- ff_hot, code 0: the window comparator's output ou rose 123.4 mV above VDD at an enable.
- The power-on bench printed eif, the node under the enable's new L 20 footer, 1.10-1.15 V above
  the rising VDD at tt and fs_cold (no row reads it). Not traced.
- The rest held: frequency 3.982-4.015 MHz, line 0.32% at most, drift 3.56% at most, supply
  3.13 uA at tt, phase margin 58.7 deg at least, idle 94.9 nA at fs_cold, the events at tt and
  fs_cold but the shortest phase, the extremes rows (15.7 and 19.0 us).
- Cost: every macro transient roughly doubled against f729b18's run (hold 22.8 to 39.7, trim
  21.3 to 41.3, start-up 53.7 to 101.6 core-minutes), so CI is at 271.4 core-minutes against 170.
