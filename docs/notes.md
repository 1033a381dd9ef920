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

**rdy at ss_cold, code 63, comes 19.8 us after EN (open).** Cause: the timer current is ~30% lower
and the NMOS threshold higher (0.45 V against 0.41 V) at ss_cold, and cap-high adds ~12%. Trying a
W ratio in place of the L ratio made it worse (21.8 us at ss_cold) and was reverted. Next: compare
the timer against VREF, which is ideal, instead of an NMOS threshold. This is watched by the
startup row at ss_cold.
