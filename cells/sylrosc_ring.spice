* sylrosc_ring: 13-stage Schmitt-trigger ring with run clamp
* While run is low, XMCL holds n1 low: n2..n12 and y settle to alternate levels and stage 1
* (input y low) pulls against the clamp, so the ring rests with exactly one edge, parked at n1.
* When run rises the clamp lets go and that single edge runs: fundamental mode at once (design
* review R4).
* The layout adds a dummy stage at each end of the row with every terminal on vss. LVS drops such
* shorted devices, so they are not listed here, but the extracted netlist holds them.
.subckt sylrosc_ring rail vss run y
* 13 instances, not m=13: each gets its own mismatch draw
X1  y   n1  rail vss sylrosc_stage
X2  n1  n2  rail vss sylrosc_stage
X3  n2  n3  rail vss sylrosc_stage
X4  n3  n4  rail vss sylrosc_stage
X5  n4  n5  rail vss sylrosc_stage
X6  n5  n6  rail vss sylrosc_stage
X7  n6  n7  rail vss sylrosc_stage
X8  n7  n8  rail vss sylrosc_stage
X9  n8  n9  rail vss sylrosc_stage
X10 n9  n10 rail vss sylrosc_stage
X11 n10 n11 rail vss sylrosc_stage
X12 n11 n12 rail vss sylrosc_stage
X13 n12 y   rail vss sylrosc_stage
* run inverter (rail domain): minimum size, it only drives the clamp gate, and is static while
* the ring runs (runb at vss), so it draws leakage only
XMIN runb run vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP runb run rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* clamp: minimum 0.42/0.35 is already ~7x the W/L*mobility of stage 1's PMOS stack (2 x 0.42/0.5)
* it fights, so n1 rests near vss; minimum size keeps its drain load on n1 and its leakage small
XMCL n1 runb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sylrosc_ring
