# sylrosc datasheet

sylrosc is a trimmed 4.00 MHz clock macro for the always-on domain of a microcontroller on
SKY130. It draws 3.13 uA at the typical corner and at most 3.36 uA at its best code at any
corner (clean-clone CI run of commit ed0034f). A 13-stage Schmitt-trigger ring oscillator runs
from its own capless low-dropout regulator (LDO), and a 6-bit code picks the LDO's feedback tap,
which sets the ring's rail and so its frequency. A level shifter gives CLK at VDD. The trim logic
finds the code at boot by counting CLK cycles over a window of a 32.768 kHz reference clock. A
power-on reset lets you tie EN high. READY tells the logic that the LDO's loop has closed and its
timer has run; it does not wait for CLK's settled period (see Start-up).

Every figure below names the run that made it. "extracted" marks a simulation of the drawn ring and
level shifter as Magic extracts them (capacitance only), with the LDO, the ladder and the
power-on reset as schematics carrying estimated wire loads. "model" marks the Verilog-A model, and "RTL" and "flow" the trim
logic's own benches. The noise figures are estimates from `.noise` because ngspice has no periodic
noise analysis and its devices are silent in a transient.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.62-1.98 V | the only supply |
| VREF | input | 0.60 V | reference voltage, drives gates only |
| IBIAS | input | 100 nA | bias current, sunk into the macro and counted in its supply current |
| EN | input | VDD logic | high runs the macro. Low turns the LDO off, discharges the rail, clamps the ring and holds CLK low once its high phase has ended. Until VDD is valid the macro takes EN as low, so EN may be tied high. With EN tied high the start-up runs from the power-on reset's release. At ss_cold, and at ff_hot's best code, CLK is not within 2% 20 us after VDD settles |
| TRIM5..TRIM0 | input | VDD logic | trim code, 0 the lowest rail (slowest), 63 the highest (fastest) |
| CLK | output | VDD logic | the clock, low until READY, specified into 20 fF. It may stop, low, while READY is low, and no phase is cut short by the gate |
| READY | output | VDD logic | high once the LDO's loop has closed and its timer has run. The rail can still be settling then (at the ff and sf processes, and at tt and ss_cold at code 0), so CLK's periods can be much longer than settled for several microseconds and READY can fall and rise again. At tt, ss_cold, ff_hot and fs_cold, CLK is within 2% from 20 us after EN; at the sf process it is not (see What is not met). Low while EN is low, VDD is below the power-on threshold, or fb stays out of its window for several microseconds; a code step leaves it high. Connect it to the trim logic's ready |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 1.62 | 1.80 | 1.98 | V |
| temperature | 0 | 27 | 70 | C |
| VREF | | 0.60 | | V |
| IBIAS | | 100 | | nA |
| CLK load | | 20 | | fF |
| REFCLK (trim logic) | | 32.768 | | kHz |
| VDD at which IBIAS must be valid | | | 1.2 | V |

The macro is simulated at five corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, resistors and
capacitors high), ff_hot (ff, 1.98 V, 70 C, low), sf_cold (sf, 1.62 V, 0 C, high) and fs_cold
(fs, 1.98 V, 0 C). The frequency and its code are taken at 27 C and 1.8 V at each process corner.
Line and drift hold that code over 1.62-1.98 V and 0-70 C.

## Results

Each row of the specification and the project's own rows, with the worst figure over the corners,
its margin to the limit and the netlist it comes from. Unless a row names another run, its figure
comes from the whole sign-off run of every configuration of commit f729b18 on a clean clone
(`.ci/run`, finished 2026-12-26 06:39 UTC), which ended SIGNOFF PASS on all three, before the
supply-event work. The README's results tables give every figure, at every corner, of the
clean-clone CI run of commit ed0034f, after it, which ended SIGNOFF FAIL with the rows listed under
"What is not met". The clean-clone CI run of commit 2797709 ran the same cells and failed the
same rows: a row that fails in them is written here as failing, with ed0034f's figures.

| row | limit | worst | where | margin | from |
|---|---|---|---|---|---|
| frequency at the best code, 27 C, 1.8 V | 3.94-4.06 MHz | 3.975 MHz | sf_cold | 0.035 MHz | extracted |
| frequency at the best code, typical corner | 3.94-4.06 MHz | 4.025 MHz | tt | 0.035 MHz | extracted |
| line, 1.62-1.98 V at the held code | at most 1.0% | 0.207% | ss_cold | 0.79% | extracted |
| drift, 0-70 C at the held code | within 10% (stretch 5%) | 3.79% | sf_cold | 6.2% (1.2% to the stretch) | extracted |
| supply current, tt, 1.8 V, best code | at most 5 uA (stretch 3 uA) | 3.12 uA | tt | 1.88 uA (stretch missed by 0.12 uA) | extracted |
| largest current over 0-70 C and 1.62-1.98 V at the held code | at most 5 uA | 4.26 uA | fs_cold | 0.74 uA | extracted |
| current with EN low, 70 C, 1.98 V | at most 100 nA | 95 nA | fs_cold | 5 nA | extracted |
| LDO phase margin, codes 0 and 63 | at least 45 deg | 63.3 deg | ss_cold, code 0 | 18.3 deg | extracted |
| start-up, worst of 8 periods after 20 us | at most 2% | fails at sf_cold: READY falls again (code 0) or never rises (code 63) and CLK stops | sf_cold, codes 0 and 63 | 0.055-0.177% at tt, ss_cold, ff_hot and fs_cold | extracted, CI run of ed0034f |
| shortest CLK period after ready against the settled one | at least 0.95 | fails at sf_cold, where the start-up fails | sf_cold | 0.993 or more at the other corners | extracted, CI run of ed0034f |
| highest internal node above VDD at an enable | at most 100 mV | 123 mV (fails), the rail window's comparator output; sf_cold fails as the start-up does | ff_hot, code 0 | -23 mV | extracted, CI run of ed0034f |
| power-on with EN tied high: CLK edges before READY | 0 | 0 | tt, ff_hot, fs_cold, code 63 only | | extracted, CI run of ed0034f |
| power-on: shortest CLK period against the settled one | at least 0.95 | 0.9997 | ff_hot; run at tt, ff_hot, fs_cold, code 63 only | 0.050 | extracted, CI run of ed0034f |
| power-on: worst of 8 periods 20 us after VDD settles | at most 2% | 0.266% | fs_cold; run at tt, ff_hot, fs_cold, code 63 only | 1.73% | extracted, CI run of ed0034f |
| model against the transistors, code 32 | at most 15% | fails at ss_cold: one point of the level shifter's characterisation needs gmin stepping | ss_cold | 1.17-2.45% at the other corners | model and extracted, CI run of ed0034f |
| boot code against the model's best code | at most 1 code | fails at ss_cold, as the model row | ss_cold | 0-1 codes at the other corners | model and RTL (d_cosim), CI run of ed0034f |
| boot code against the codes the search can keep | 0 codes | fails at ss_cold, as the model row | ss_cold | 0 codes at the other corners | model and RTL (d_cosim), the same run |
| RTL bench failures | 0 | 0 in 2877 checks | | | RTL, `rtl` run of commit 5d48c9e |
| unknown outputs after reset | 0 | 0 | | | RTL, the same run |
| setup slack, slow Liberty, 5% derate | at least 0 ns | 120.18 ns | ss_100C_1v60 | 120.18 ns | flow, `flow` run of commit 5d48c9e |
| hold slack, fast Liberty, 5% derate | at least 0 ns | 0.0927 ns | ff_n40C_1v95 | 0.0927 ns | flow, the same run |
| routing and rule violations, unclocked pins, unconstrained endpoints | 0 | 0 | | | flow, the same run |
| trim logic's current after DONE, CLK at 4.00 MHz | at most 0.2 uA | 0.157 uA | tt_025C_1v80 | 0.043 uA | flow, the same run |
| best code inside the range | at least 4 codes | 6 codes | ss_cold | 2 codes | extracted |
| trim step at the best code | at most 2.0% | 1.84% | sf_cold | 0.16% | extracted |
| first CLK period after rdy against the settled one | at least 0.6 | fails at sf_cold, where the start-up fails | sf_cold | 1.001-1.016 at the other corners | extracted, CI run of ed0034f |
| LDO systematic offset at fb | within 2 mV | -1.08 mV | ff_hot, code 63 | 0.92 mV | extracted |
| lowest rail after EN | at least -30 mV | fails at sf_cold, where the start-up fails | sf_cold | met at the other corners | extracted, CI run of ed0034f |
| CLK edges before rdy | 0 | fails at sf_cold, where the start-up fails | sf_cold | 0 at the other corners | extracted, CI run of ed0034f |
| frequency with mismatch, 5 samples | 3.94-4.06 MHz | 3.966 MHz | ss_cold | 0.026 MHz | extracted |
| best code inside the range with mismatch | at least 4 codes | 3.03 codes (fails) | ss_cold, sample 2 | -0.97 codes | extracted, CI run of ed0034f |
| start-up with mismatch, 2 samples | at most 2% | fails at sf_cold: sample 2 gives no CLK edge, sample 1 an error of 7002% | sf_cold, code 63 | | extracted, CI run of ed0034f |
| prediction against the ring, 0.9 V rail | within 10% | +3.11% | ss_cold | 6.9% | extracted ring |
| ring's switched capacitance | at most 0.79 pF | 0.505 pF | ff_hot | 0.285 pF | extracted ring alone |
| level shifter's duty cycle, with 20 mismatch samples | 40-60% | 48.7% | fs_cold | 8.7% | extracted level shifter alone |
| level shifter's pull-down over load, with 20 samples | at least 3 | 5.22 | fs_cold | 2.22 | extracted level shifter alone |
| shortest CLK phase, EN falling at eight phases | at least 0.9 | 0.950 | tt | 0.050 | extracted level shifter alone |
| CLK after EN low | at most 0.1 V | 4.5 uV | ff_hot | 0.1 V | extracted level shifter alone |
| drawn area, ring and level shifter | 2500 and 400 um2 | 532 and 327 um2 | | | layout |

## Frequency and trim

![CLK frequency against code at every corner](plot_code.png)

The ladder's 64 taps lie at equal steps of predicted ln f between rails of 0.774 V and 1.069 V.
One step is 1.3-1.8% of the frequency, so the nearest code leaves CLK within about 0.9% of
4.00 MHz before the logic's counting error. The best code lies 6 codes (ss_cold) to 29 codes (tt)
inside the range.

| corner | best code | CLK at it (MHz) | code 0 (MHz) | code 63 (MHz) | supply current at the best code (uA) |
|---|---|---|---|---|---|
| tt | 34 | 4.025 | 2.536 | 5.976 | 3.12 |
| ss_cold | 57 | 4.028 | 1.599 | 4.415 | 3.29 |
| ff_hot | 9 | 4.024 | 3.628 | 7.673 | 3.11 |
| sf_cold | 49 | 3.975 | 1.670 | 5.008 | 3.20 |
| fs_cold | 29 | 4.010 | 2.688 | 6.276 | 3.42 |

The codes and frequencies come from `make datasheet` on the cells of commit 7a31021 (the sheet bench at every
corner, 27 C and 1.8 V, 2026-12-26), which agrees with the trim bench of the sign-off run. Every
current counts IBIAS and the level shifter's load of 20 fF. The drawn level shifter with its CLK
gate draws 0.79 uA of the 3.12 uA at tt. The VDD-domain PMOS that are off with VDD across them are
1 um or 2 um long, so leakage no longer doubles the current at fs_cold (5.51 uA before). The
hold bench's largest current over 0-70 C and 1.62-1.98 V is held to 5 uA at every corner
(`hold_current`). At ff_hot the top code draws 6.4 uA, but the best code there is 9.

## Temperature and supply

![Frequency against temperature and supply at the held code](plot_hold.png)

At the held code the LDO keeps the rail within a few millivolts over supply, so the line figure is
at most 0.21%. The ring's NMOS-dominated stage holds the drift to 3.8% at sf_cold and 2.1% or
less at the other corners (hold bench of the CI run of commit f729b18).

## Start-up

![Start-up from EN](plot_startup_en.png)

![Start-up from a VDD ramp with EN tied high](plot_startup_vdd.png)

Both plots come from `make datasheet` on the cells before the present LDO (committed with
9971dfc, at tt and 27 C). They do not show the present LDO's start-up overshoot, and no
start-up time of the present cells is tabled here.

After EN rises, the LDO's pass gate falls, the rail rises, and the ready detector releases the
ring once the loop has closed and a timer of about 4.5 us has run. READY follows about 2.7 us
later, and only then does the CLK gate open. Neither waits for the rail to settle: the LDO's
start-up overshoot can still be falling back through its target when the ready chain latches. At
the ff and sf processes, and at tt and ss_cold at code 0, CLK's periods can then be much longer
than settled for several microseconds after READY rises, and READY can fall and rise again. At
tt, ss_cold, ff_hot and fs_cold, codes 0 and 63, CLK is within 2% from 20 us after EN (0.055% to
0.177%, `startup`); at the sf process it is not (see What is not met). At those four corners no
CLK edge comes before rdy, no period after READY is shorter than 0.99 of the settled one
(`startup_min_period`), and the rail stays above -30 mV. At an enable the rail window's
comparator output rises 123 mV above VDD at ff_hot, code 0, against 100 mV allowed, and the
highest node at the other corners 58-83 mV (`startup_overshoot`). All from the clean-clone CI run
of commit ed0034f.

You can tie EN high. A power-on reset (sylrosc_por) holds the macro as EN low holds it until VDD
has passed its threshold, about 1.3-1.5 V. The DC sweeps of `benches/por.sp` gave 1.34-1.52 V
rising and 1.27-1.45 V falling over the five corners at 0 and 70 C with five mismatch seeds in
one set of runs, but the same deck through the sign-off tool gave the falling threshold above
the rising one at tt, ss_cold and fs_cold, because its sweeps flip between two DC solutions near
1.4 V. Take the thresholds as not yet measured (design notes). A fast
path catches a falling VDD: pok falls 0.4-1.8 us after VDD passes 1.2 V on its way to 1.0 V or
1.19 V in 1 us, at every corner at 0 and 70 C, and no 100 mV step in 1 us anywhere in 1.62-1.98 V
trips it. It draws about 40 nA at 1.8 V. Its reference currents are copies of IBIAS, so IBIAS
must be valid before VDD reaches 1.2 V. On a 1 us ramp with
EN tied high (the poweron bench at tt, ff_hot and fs_cold, code 63 only, in the clean-clone CI run
of commit ed0034f) no CLK edge comes before READY, the shortest CLK period is 0.9997 of the
settled one or longer, and 20 us after VDD settles CLK is within 0.27%. That holds only where it
was run: at ss_cold, and at ff_hot's best code, CLK is not within 2% 20 us after VDD settles. The
10 us and 100 us ramps (`make poweron-ramps`) were run only on the cells before the supply-event
repairs.

## Temperature beyond the specification

The specification holds the macro over 0-70 C. Beyond that range it still starts, less
precisely, at the corners where it is slowest to do so:

| process, temperature, VDD | READY after EN (us) | CLK at code 32 (MHz) | running current at code 32 (uA) |
|---|---|---|---|
| fs, 125 C, 1.98 V | 15.7 | 3.85 | 5.67 |
| ss, -40 C, 1.62 V | 19.0 | 2.38 | 2.04 |

From the extremes bench of the clean-clone CI run of commit ed0034f (rows `extremes_hot` and
`extremes_cold`, at most 20 us). `make extremes` runs every corner at -40 and 125 C; it was run
only on earlier cells of this work, where READY did not rise at tt, ss and ff at 125 C, so
treat the other corners beyond 0-70 C as not characterised.

## Supply events

![VDD dip to 1.0 V for 10 us at tt, code 63](plot_events.png)

The LDO's pass gate has 0.81 pF to VDD, so it follows a step of VDD instead of adding it to
the pass device's gate drive, and the cascode-compensated loop keeps the gate free of the rail.
A window on fb, about 14 mV either side of VREF (about 2.3% of the rail), takes READY low, and
READY returns about 2.3 us after the rail is back inside it. The window answers an excursion of fb
that lasts several microseconds, such as the LDO's start-up overshoot. A code step, even 32 to 63,
leaves READY high while the rail moves to its new value. READY low closes the CLK
gate in CLK's next low phase, so CLK stops low and no phase is cut. When VDD falls below the
power-on threshold, the reset's fast path takes pok and READY low within 2 us of VDD passing
1.2 V, the LDO turns off, and the macro starts again from the top once VDD is back.

| event (code 63) | tt | fs_cold | limit |
|---|---|---|---|
| largest period change around a 100 mV step in 1 us | 0.54% | 0.51% | 5% |
| shortest CLK period over the settled one, step and both dips | 0.975 | 0.970 | 0.9 |
| shortest CLK phase over the settled period | 0.423 | 0.414 | 0.45 (missed) |
| READY low after VDD falls below 1.2 V (dip to 1.0 V) | 0.75 us | 0.73 us | 2 us |
| CLK rising edges while READY is low | 0 | 0 | 0 |

The figures come from the start-up bench of the clean-clone CI run of commit ed0034f, whose runs
at code 63 go on from their settled end into the sequence: VDD 100 mV down in 1 us and back (1.8
to 1.7 V at tt, 1.98 to 1.88 V at fs_cold), a dip to 1.0 V for 10 us and one to 1.3 V for 5 us,
each with 1 us edges. Both dips take the power-on reset low, so the macro starts again from the
top, and READY comes back about 16 us after VDD, as after EN (see Start-up). The shortest phase
is the level shifter's own: its settled low phase is 0.455 of the period, and a moving VDD shifts
its duty. The rest of the set (full-range steps, longer dips, ss_cold, code 0) is
`make events-all`, which was not run on these cells.

Design your system so that the trim logic and anything timed by CLK look at READY: a window that
READY interrupted is void, and the trim logic repeats it. READY high does not mean that CLK is
within 2% (see Start-up), and a code step leaves it high, so time a measurement of CLK from EN and
from the last code change as the trim logic does: its first window opens at least 61 us after EN,
and each step waits one REFCLK period after the code changes.

## LDO loop

![LDO loop gain and phase](plot_loop.png)

The loop is an OTA with a cascoded NMOS input pair driving a PMOS pass device, with a 4 pF MIM
capacitor on the rail. Its 2.6 pF compensation capacitor feeds the rail back into the pair's
cascode node (cascode compensation), so the pass gate is not tied to the rail, and 0.81 pF from
the pass gate to VDD makes the gate follow VDD's edges. It is measured by Middlebrook's double
injection at the feedback node, loaded by the ring's and level shifter's mean current and
capacitance, and the same operating point gives the rail's rejection of VDD.

| corner | phase margin, code 0 / 63 (deg) | rail/VDD, worst of 1 kHz-10 MHz, code 0 / 63 (dB) | offset at fb, code 0 / 63 (mV) |
|---|---|---|---|
| tt | 64.5 / 70.2 | -21.5 / -21.1 | +0.09 / -1.02 |
| ss_cold | 58.7 / 68.1 | -24.1 / -23.3 | +0.58 / -1.22 |
| ff_hot | 69.9 / 72.9 | -18.4 / -18.4 | -0.42 / -1.09 |
| sf_cold | 61.8 / 70.8 | -22.3 / -21.6 | +0.35 / -1.01 |
| fs_cold | 61.8 / 67.6 | -23.2 / -22.2 | +0.18 / -1.21 |

From the loop bench of the clean-clone CI run of commit ed0034f. The rejection misses its -20 dB
at ff_hot, between 0.5 and 0.9 MHz, so a 50 mV step of VDD there moves the rail by about 6 mV
and CLK by about 2% for a few microseconds.

## Supply current

| item | tt, 27 C, 1.8 V, code 34 (uA) | fs_cold, 70 C, 1.98 V, code 29 (uA) | plan at tt (uA) | plan at fs_cold, 70 C (uA) |
|---|---|---|---|---|
| ring, from the rail | 1.490 | 2.078 | 1.49 | 2.08 |
| level shifter, VDD and rail | 0.773 | 0.995 | 0.68 | 0.97 |
| ladder string | 0.454 | 0.437 | 0.15-0.25 | 0.15-0.25 |
| LDO's own: OTA, ready chain and rail window | 0.276 | 0.362 | 0.54 with the two lines below | 0.57 with the two lines below |
| power-on reset with its fast path | 0.039 | 0.036 | | |
| IBIAS | 0.100 | 0.100 | | |
| macro, the stretch row's figure | 3.133 | 4.009 | 2.9 at most | 3.9 at most |
| trim logic after DONE (typical Liberty) | 0.157 | not computed | 0.126 | 0.15 |

Each block's share comes from `make budget` on commit ed0034f's cells (a 0 V source in the block's
supply pins, over five CLK cycles of a settled run at each corner's best code). The LDO's own share
is its VDD current less what it passes to the rail. The trim logic's figure is the flow's power
report (a run of the flow bench on commit 5d48c9e, CLK at 4.00 MHz); its leakage at 70 C and CLK32
are not counted yet. The ladder string stays at 2 Mohm (a 4 Mohm string cost the loop 11 degrees
of margin), so the stretch row is missed by 0.13 uA.

## CLK output

| corner | duty cycle (%) | rise 10-90% (ns) | fall 90-10% (ns) | VDD current with EN low, 70 C, 1.98 V (nA) |
|---|---|---|---|---|
| tt | 52.9 | 4.01 | 3.37 | 45 |
| ss_cold | 54.0 | 5.05 | 4.04 | 32 |
| ff_hot | 51.9 | 3.39 | 2.87 | 71 |
| sf_cold | 53.2 | 4.96 | 3.70 | 42 |
| fs_cold | 52.3 | 3.49 | 3.31 | 95 |

CLK into 20 fF at the best code, 27 C and 1.8 V, averaged over the last 10 cycles of the EN run of
`make datasheet` on the cells of commit 7a31021. The edges are 3-5 ns because the output gate's
PMOS are 1 um long against leakage. The current with EN low leaves out the 100 nA of IBIAS, which
the bias source keeps driving. It comes from the idle bench of the clean-clone CI run of commit
ed0034f, at each process at 70 C and 1.98 V: the macro powered up from 0 V with EN low and every
trim bit set, averaged over its twelfth microsecond. No run of the present cells gives it at 27 C.
On the cells before the rail window the power-on reset and the LDO held most of it (fs, 70 C:
36 nA and 45 nA); the present cells' share by block with EN low was not run.

The CLK gate opens and closes only while the shifted clock is low, as an integrated clock-gating
cell does, and the LDO stays on until the gate has closed. So EN may fall at any time: CLK
finishes its high phase, then stays low. With EN falling at eight phases of one period, no CLK
phase is shorter than 0.95 of half the period, and CLK ends within 5 uV of VSS (`ls_gate_phase`,
`ls_gate_end`, the level shifter alone at tt, fs_cold and ff_hot).

## Noise

This is an estimate, not a simulation of noise in the running ring. One stage, loaded by the
next, is held with its output at half the rail and its input at either end, and `.noise` gives the
output's short-circuit noise current S_i (the mean over 1-30 MHz, where it is white). Over one
stage delay t_d = 1/(2 N f) that current spreads the edge by sigma = sqrt(S_i t_d / 2) / I, with I
the stage's current at that point. A period holds 13 edges of each kind, taken as independent.

| corner | rising edge (ps) | falling edge (ps) | period jitter, rms (ps) | period jitter (ppm) |
|---|---|---|---|---|
| tt | 9.2 | 14.8 | 63 | 253 |
| ss_cold | 8.8 | 11.9 | 54 | 215 |
| ff_hot | 9.3 | 18.4 | 74 | 299 |
| sf_cold | 11.7 | 10.7 | 57 | 227 |
| fs_cold | 7.4 | 18.4 | 72 | 287 |

From `make datasheet`, at each corner's best code and rail. The estimate leaves out flicker noise
and the noise of the rail (the LDO, VREF and IBIAS). The LDO's loop crosses unity near 200 kHz, so
most of the rail's noise is slow against a 250 ns period and adds to the accumulated jitter over
many periods more than to a single period.

## Trim procedure

`rtl/sylrosc_trim.sv` (module sylrosc_trim) finds the code at boot. It counts CLK over a window of
REF_CYCLES periods of a 32.768 kHz reference (977 counts at 4.00 MHz with the default of 8) and
runs a successive-approximation search from the MSB. A trial bit is kept when the count is at most
977, that is when CLK is at or below 4.00 MHz. After the six trials a seventh window counts code
k+1 and keeps whichever of k and k+1 lies nearer 977 (k on a tie), so the search ends on the
nearest code rather than on the highest code below 4.00 MHz. DONE then rises and holds the code.

| port | direction | width | function |
|---|---|---|---|
| refclk | input | 1 | 32.768 kHz reference clock, stopped inside the logic once DONE is high |
| clk | input | 1 | the macro's CLK |
| rst_n | input | 1 | asynchronous reset, active low, released through a synchroniser in each domain. The only input that resets trim (to 32) |
| en | input | 1 | low stops the search at once and clears done and busy, and trim keeps its code. The search starts again when en rises |
| ready | input | 1 | the macro's READY. Low voids the step in progress, which is repeated once READY is high again. Ignored once done is high |
| trim | output | 6 | the code for TRIM5..TRIM0. A search loads 32 as it starts |
| done | output | 1 | high once the code is final |
| busy | output | 1 | high while the search runs |

| register | domain | bits | function |
|---|---|---|---|
| count | CLK | 12 | saturating count of CLK edges inside the synchronised window |
| window_last, ack | CLK | 1, 1 | the window's last value, and a toggle on the edge that sees the window shut, once the count is static |
| window | REFCLK | 1 | open for REF_CYCLES periods |
| state | REFCLK | 3 | binary: start, settle, open, shut (waits for ack), void, finish |
| step | REFCLK | 3 | trials 0 to 5, then 6 (count code 0) and 7 (count k+1) |
| periods | REFCLK | 4 | periods of the settling time, the window and the wait for ack |
| trim | REFCLK | 6 | the code under trial. Code k, the best so far, follows from trim and step, so it has no register of its own |
| count_k, have_k | REFCLK | 12, 1 | count of code k for the seventh step, and whether a trial was kept |
| ack_seen | REFCLK | 1 | the last ack taken |
| ready_ref | REFCLK | 1 | READY one period behind its synchroniser |
| flush | REFCLK | 1 | holds the CLK domain in reset after a void window |
| done, busy | REFCLK | 1, 1 | the flags. done high closes the REFCLK gate |
| synchronisers | both | 7 x 2 | READY (cleared at once by READY low), window into CLK, ack into REFCLK, the CLK domain's reset into REFCLK, done into CLK (closes the CLK gate), and the reset release of each domain |

Connect EN to the macro and to the logic together, the macro's READY to ready, and drive
TRIM5..TRIM0 from trim. The window is brought into the CLK domain through two flops, and the count
is read in the REFCLK domain only after the ack toggle has come back through two flops, so a count
that changes while it is read can never be taken (a torn count). Each step spends one REFCLK
period for the rail to settle after the code changes, eight counting and about three for the
handshake. The first window opens at least 61 us after EN rises, past the macro's start-up.

| boot run | tt | ss_cold | ff_hot | sf_cold | fs_cold |
|---|---|---|---|---|---|
| code kept (the model's best code) | 32 (32) | 55 (55) | 7 (7) | 48 (48) | 28 (28) |
| codes from the best code, and from those the search can keep | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| READY falls in the search | 3 | 3 | 2 | 3 | 2 |
| DONE after the start (ms) | 3.365 | 3.365 | 3.151 | 3.365 | 3.151 |

The boot bench runs the logic through d_cosim against the Verilog-A model, with the model's READY
on ready (`signoff sim signoff/sylrosc.toml boot --corner C`, one run at each corner on commit
5d48c9e). The model's READY fell at the largest code steps (see Behavioural model), and each of
those steps was voided and repeated.
A search that ends on code 0 spends one step more, on code 0 itself.

The count has a resolution of one CLK period in 977 and the window edge adds up to one more, so
where 4.00 MHz lies almost halfway between two codes (their errors differ by less than about
0.25% of f) the search can keep the farther one. The boot bench checks the code against every
code that the search can keep from the model's own counts: at fs_cold codes 27 and 28 count
968.3 and 981.3 against 977, so only 28 may be kept, and a search without the seventh step
(27) fails. An earlier boot run at ss_cold, with the one-mean-Co model, kept code 52 (+0.89%)
where code 51 (-0.66%) was nearer. REF_CYCLES = 16 halves this and doubles the boot time.

The macro's READY falls when VDD dips below its power-on threshold, and the model's READY also
falls at a large code step (see Behavioural model). While DONE is low, READY low voids the step in progress: trim holds,
a window already opened is dropped (the CLK domain is held in reset, which clears its count and
handshake), and the step starts again from its settling period once READY is high and CLK runs.
READY low clears its synchroniser at once, so a dip shorter than a REFCLK period is still caught,
and the void reaches the search one period before the ack of the window it spoiled. The search
waits for CLK before it opens a window. If CLK stops inside a window, its ack does not come, and a
step whose ack has not come by the fifth REFCLK period after the window shut is voided in the
same way. While CLK stays stopped, the search waits with busy high and done low, and trim holds.
Note that a CLK that stops and starts again before that bound still gives a short count, which
can decide a bit wrongly. Once DONE is high, READY is ignored and the code holds. To search
again, take EN low and high, and the new search starts from 32.

Two CLK cycles after DONE rises, an integrated clock-gating cell (sky130_fd_sc_hd__dlclkp_1)
stops CLK inside the logic, and a second one stops REFCLK from the next REFCLK period, so that
only the two gates' own clock pins still toggle. RST_N or EN low clears DONE, which opens both
gates again. The REFCLK domain's reset synchroniser sits behind its gate for this reason. The CLK
gate's enable comes from a flop on the gated clock and is timed against CLK at the gate.

| logic figure | value | from |
|---|---|---|
| RTL bench | 0 failures in 2877 checks (seed 1), 0 with seeds 2-9, 29 windows spoilt by READY or a stopped CLK and voided | `signoff sim signoff/sylrosc.toml rtl` on commit 5d48c9e |
| reset test, outputs unknown after reset | 0 | same run |
| cells (sky130hd) | 557, with 63 flops and 2 clock-gating cells | `signoff sim signoff/sylrosc.toml flow` on commit 5d48c9e |
| clocks as constrained | CLK 125 ns (8 MHz covers code 63 at ff_hot, 7.67 MHz), REFCLK 30.5 us, asynchronous | flow/constraint.sdc |
| clocks on ports, unclocked register pins, unconstrained endpoints | 2, 0, 0 | same flow run |
| drivers without extracted parasitics | 10 (at most the 13 ports) | same flow run, SPEF written and read back |
| worst setup slack, ss_100C_1v60 Liberty, 5% derate | 120.18 ns | same flow run |
| worst hold slack, ff_n40C_1v95 Liberty, 5% derate | 0.0927 ns | same flow run |
| CLK gate enable, setup and hold slack | 123.1 ns, 0.558 ns | same flow run |
| routing and rule violations | 0 | same flow run |
| supply current after DONE, CLK at 4.00 MHz, tt_025C_1v80 Liberty | 0.1568 uA (0.282 uW) | same flow run |

The kit's fastest standard-cell Liberty is at 1.95 V, 30 mV below the top of the supply range.
The 5% derate is taken to cover it.

## Behavioural model

`model/sylrosc.va` (module sylrosc_model) is a continuous-time Verilog-A model for OpenVAF with the
macro's own 13 pins in the macro's order, READY last, so it can stand in for the macro in a deck.
`make model` compiles it into build/model/sylrosc.osdi, which a deck loads with `pre_osdi` in its
`.control` block.

| parameter | meaning | set from |
|---|---|---|
| code | -1 reads TRIM5..TRIM0 (thresholds at VDD/2); 0-63 overrides the pins; any other value stops the simulator | the user |
| beta0 .. beta63 | the ladder's ratio V(fb)/V(rail) at each code, so rail = VREF/beta | operating points of the ladder cell at the corner |
| tau | the rail's first-order time constant (0.77 us at ff_hot to 0.90 us at ss_cold) | a code step 32 to 33 of the LDO and ladder, loaded by the corner's own ring current at code 32 (C.rail.f from the fit) |
| lnf0 .. lnf3, rail_mid, rail_lo, rail_hi | ln f as a cubic in the rail, held inside the fitted range | the quasi-static ring of the listed ring at five rails, slowed by the level shifter's share of the period (one characterisation of the stage serves both) |
| window_half | half width of READY's window on fb (default 12 mV) | the default, not fitted |
| tau_window | time constant of the slow copy of fb that the window is centred on (default 10 us) | the default, not fitted |

The oscillator is a quadrature pair with amplitude control, and CLK = VDD (1 + tanh(x/0.05))/2
through 1 kohm. EN low takes the rail and the oscillation to zero. READY is high while EN is high
and fb (beta times the rail) lies within window_half of its slow copy. The copy rests at VREF
while EN is low and holds while fb is out of the window, so READY first rises about 2 us after EN,
once fb is within 12 mV of VREF. A 16-code step (fb about 50 mV off) takes READY low for about
0.6 us, and a one-code step (about 3 mV) leaves it high. The macro's READY, unlike the model's,
stays high through a code step, even 32 to 63. Note that the model's CLK runs while its READY is
low, where the macro holds CLK low until READY.

The `model` bench sets every fitted parameter from its own runs at the corner and compares the
model with the transistors at code 32. The model is 1.3-2.7% fast. Its rail agrees with the
transistors' within 0.8 mV, so the error is the characterisation's: at the transistors' own rail
the model's f(rail) runs 1.1-2.8% fast of the ring.

| corner | model (MHz) | transistors (MHz) | error |
|---|---|---|---|
| tt | 3.9999 | 3.9134 | 2.21% |
| ss_cold | 2.7722 | 2.6980 | 2.75% |
| ff_hot | 5.3572 | 5.2817 | 1.43% |
| sf_cold | 3.0420 | 2.9705 | 2.41% |
| fs_cold | 4.2232 | 4.1681 | 1.32% |

From `signoff sim signoff/sylrosc.toml model --corner C`, one run at each corner on commit
5d48c9e, at code 32, 27 C and 1.8 V.

## Layout

![Ring stage](layout_stage.png)

![Ring](layout_ring.png)

![Level shifter](layout_ls.png)

The ring (13 stages in a row with a dummy stage at each end, the clamp and the run inverter) and
the level shifter are drawn by `layout/draw_core.py` and `layout/draw_ls.py`. Both are clean in
Magic's DRC and match in netgen's LVS. The ring covers 532 um2 and the level shifter 327 um2.
The LDO, the ladder and the power-on reset are not drawn yet.

## Changes from the published design

The ring and its characterisation come from the reference paper (Fast Simulation-Based Method for
Characterization of CMOS Ring Oscillators in a 180 nm Process). That design ran a 13-stage ring
from a harvester rail of 100 to 200 mV in a 180 nm process, with widths of 0.4-1 um, lengths of
0.2-0.5 um and PMOS devices 6.66 times wider than NMOS. The table lists what changed here and why.

| item | published | sylrosc | why |
|---|---|---|---|
| supply of the ring | harvester, 0.1-0.2 V | own LDO, trimmed rail 0.77-1.07 V | a microcontroller needs a known frequency from 1.62-1.98 V; the rail keeps pfet_01v8_lvt above threshold when slow and cold |
| devices | standard 180 nm MOS | nfet_01v8_lvt and pfet_01v8_lvt, L at least 0.35 um | low threshold for a rail under 1.1 V |
| stage count | 13 | 13 | kept; 4 MHz needs a slow stage, not more stages |
| sizing | PMOS 6.66 times NMOS, L 0.2-0.5 um | every W 0.42 um (the device model's smallest bin); NMOS stack L 2.2 um, PMOS stack L 0.46 um, both feedback devices L 3 um | the long NMOS stack sets a slow falling edge at little current; an NMOS-dominated stage cancels the two edges' temperature drifts; long feedback devices cut the current that they draw against the stacks |
| frequency | set by the supply | set by the trim code through the rail | one code a die, found at boot |
| characterisation's estimate | averages of Ro and Co over the supply sweep, f = tan(pi/N)/(2 pi Ro Co) | quasi-static ring model on the stage's current table and state-dependent capacitances, stated with the same formula | on this Schmitt stage the mean of G along the supply sweep changes sign (G < 0 at its trip point), so the published average gives -0.05 to +0.07 times the ring's frequency; the quasi-static ring is within +1.0 to +3.6% at every corner |
| start-up check | gain gm Ro against 1/cos(pi/N) | the same, at the ring's equilibrium, where G < 0 already shows that the ring has no stable DC point | the Schmitt stage is regenerative at its trip point |

## What is not met

The rows that are not met, and the parts not built yet, stand in `signoff/pending`. The supply-event
work left the macro worse in places, and you should know these before you use it:

- At the sf process the start-up from EN fails at every code, supply and temperature run, its
  best code at 27 C and 1.8 V included: READY rises, falls on the rail window and rises again, and
  CLK is not within 2% 20 us after EN. At sf_cold the rail window takes READY low about 2 us after
  it rises at code 0, and at code 63 READY never rises and CLK gives one edge (clean-clone CI run
  of commit ed0034f). The LDO's new loop overshoots at start-up (to 1.18 V at tt, code 0) and dips
  back below the target, so the ready chain can latch on an unsettled rail, and the window, about
  14 mV on fb, then trips on the slow recovery. The start-up row is met at the four other corners.
- With EN tied high, at ss_cold and at ff_hot's best code, CLK is not within 2% 20 us after VDD
  settles. The poweron bench runs tt, ff_hot and fs_cold at code 63 only.
- At ss_cold the model and boot benches give no figure: one point of the level shifter's
  characterisation needs gmin stepping there. At the other corners the model is within 2.5% and
  the boot search ends on the model's best code or one from it.
- With mismatch, the best code at ss_cold lies 3.03 codes inside the range in one sample of five
  (4 asked).
- The rail's rejection of VDD is -18.4 dB at ff_hot (-20 asked), and CLK's shortest phase in the
  supply events is 0.41 of the settled period (0.45 asked).
- The rail window's own offset spreads about 1.8 mV a sigma, and the OTA's offset adds to it, so
  at 5 sigma the window does not sit inside the 8-20 mV band on fb that the supply events ask for.
- An internal node of the window (its comparator output) rises 123 mV above VDD at an enable at
  ff_hot, code 0, and during a power-on ramp a node of the LDO's enable stands 1.1 V above the
  rising VDD (poweron bench, tt and fs_cold).
- The LDO, the ladder and the power-on reset are schematics with estimated wire loads. Only the
  ring and the level shifter are drawn, so the macro has no layout of its own yet.
- The power-on reset needs IBIAS before VDD reaches 1.2 V. Without IBIAS its output goes high at
  any VDD. Its thresholds are not settled (see Start-up).
- With EN low the macro draws up to 95 nA at fs_cold, 70 C and 1.98 V, against the 100 nA that
  its row allows.
- The supply current at tt is 3.13 uA, so the 3 uA stretch row is still missed.
- The trim logic has no START input: EN rising, READY rising or RST_N released starts the search.
  It has no FAIL output yet, so a CLK that never comes leaves BUSY high.
- The noise figures are estimates from `.noise` on one stage and leave out the rail's noise.
