* three-node loop: each node is one stage's y and the next one's a, plus wire
.subckt sylrosc_ring rail vss run y
Cw0 n1 vss 4e-15
Cw1 n1 n2 1e-15
Cw2 n2 vss 2e-15
Cw3 n2 rail 3e-15
Cw4 n2 y 1e-15
Cw5 y vss 12e-15
Cw6 y rail 3e-15
Cw7 y n1 1e-15
.ends sylrosc_ring
