* sq_inv: a square-law (ngspice level-1) CMOS inverter for the case-1 test of tests/test_char.py.
* Thresholds 0.35 V, gain factor B = KP W/L = 100 uA/V^2 both devices, lambda 0.05/V, no device
* capacitance: an explicit 20 fF at the output and 5 fF at the input, so a stage drives 25 fF.
.model sq_n nmos level=1 vto=0.35 kp=100u lambda=0.05
.model sq_p pmos level=1 vto=-0.35 kp=100u lambda=0.05
.subckt sq_inv a y rail vss
MN y a vss vss sq_n w=1u l=1u
MP y a rail rail sq_p w=1u l=1u
Cy y vss 20f
Ca a vss 5f
.ends sq_inv
