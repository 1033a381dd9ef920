* Known linear networks for tests/test_char.py, each with the stage's ports (a y rail vss).
* lin_rc: parallel RC at the output, a VCCS from the input (about 0.5 V) so the null loop has
*   something to null. G = 1/100k = 10 uS, Co = 20 fF, gm = 50 uS, Cin = 3 fF.
.subckt lin_rc a y rail vss
R1 y vss 100k
C1 y vss 20f
Vm mid vss 0.5
Gm y vss a mid 50u
Ci a vss 3f
.ends lin_rc
* lin_neg: negative conductance (-25 uS) in parallel with 50 kohm: G = -5 uS; Co = 15 fF; gm = 8 uS.
.subckt lin_neg a y rail vss
R1 y vss 50k
Gn vss y y vss 25u
C1 y vss 15f
Vm mid vss 0.3
Gm y vss a mid 8u
Ci a vss 4f
.ends lin_neg
* lin_stage: a linear "stage" (gm 40 uS about 0.5 V, Ro 200 kohm, output C 10 fF, input C 6 fF).
*   Loaded by a second copy, as in the ring: the right Co is 10 + 6 = 16 fF (the load once); adding
*   Cin to Co measured with the load would give 22 fF (design review R1).
.subckt lin_stage a y rail vss
R1 y vss 200k
C1 y vss 10f
Vm mid vss 0.5
Gm y vss a mid 40u
Ci a vss 6f
.ends lin_stage
* pure_rc: no transconductance, so the null loop cannot null the pin: every static point must be
*   rejected for its pin current.
.subckt pure_rc a y rail vss
R1 y vss 100k
C1 y vss 20f
Ci a vss 3f
.ends pure_rc
