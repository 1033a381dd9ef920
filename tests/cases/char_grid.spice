* Known networks for the grid and carving tests of tests/test_char.py.
* lin_miller: a linear stage with a Miller capacitor. G = 5 uS, gm = 40 uS about 0.5 V, output
*   10 fF, input 6 fF, 2 fF from input to output: Co = 12 fF, Cin = 8 fF, dQy/dvin = dQa/dvout = -2 fF.
.subckt lin_miller a y rail vss
R1 y vss 200k
C1 y vss 10f
Vm mid vss 0.5
Gm y vss a mid 40u
Ci a vss 6f
Cm a y 2f
.ends lin_miller
