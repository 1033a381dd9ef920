* two-net stage as Magic writes it, capacitances in round numbers
.subckt sylrosc_stage a y rail vss
X0 y a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2
X1 y a rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
Cw0 a vss 2e-15
Cw1 a y 1e-15
Cw2 y rail 3f
.ends sylrosc_stage
