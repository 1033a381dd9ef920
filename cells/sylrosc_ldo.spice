* sylrosc_ldo: capless LDO for the ring's rail, with start-up hold, ready flag and rail window
* ad = as = W*0.29, pd = ps = 2*(W+0.29). rail = VREF/beta, beta from sylrosc_ladder on fb.
.subckt sylrosc_ldo vdd vss en pok gate vref fb ibias rail rdy ready rdyv

* Wire loads, since the block stays a schematic: one capacitor to vss on each internal net of
* 0.5 fF plus 0.1 fF per um of route, lengths from a floorplan of about 150 x 100 um.
.param wire0=0.5f wireum=0.1f

* bias: 100 nA diode, 0.2 uA tail
XMB   ibias ibias vss  vss sky130_fd_pr__nfet_01v8_lvt w=2  l=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT   ts    ibias vss  vss sky130_fd_pr__nfet_01v8_lvt w=4  l=2   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS   tail  eni   ts   vss sky130_fd_pr__nfet_01v8_lvt w=1  l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OTA: fb on the mirror-diode side, so fb up -> pg up -> rail down.
* Offset sigma: pair 1.1 mV (48 um2 each), mirror 1.9 mV times gm3/gm1 = 0.6, so 1.6 mV in all.
* The mirror is square, in weak inversion (Vdsat ~0.09 V), with a self-cascode (XM3C, XM4C at
* 16 times the W/L) that holds XM3 and XM4 at about 0.18 V.
XM1   n1c   fb    tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2   n2c   vref  tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM3   p3    d1    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=8  l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM3C  d1    d1    p3   vdd sky130_fd_pr__pfet_01v8_lvt w=8  l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4   p4    d1    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=8  l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4C  pg    d1    p4   vdd sky130_fd_pr__pfet_01v8_lvt w=8  l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Cascodes on the pair, gates on VREF: Cc feeds the rail back into n2c, a low-impedance node, so
* pg is no longer tied to the rail and follows VDD through XCV. W 7 L 0.5 leaves the pair only
* 25-60 mV of Vds, which damps the loop through Cc (a larger cascode gave -6 to -13 dB of supply
* rejection at ff_hot), at the cost of loop gain (56 dB at ss_cold) and 1.1-1.4 mV of systematic
* offset at ff_hot, code 63.
* The cascodes' gate vcg is VREF while eni is high and vss while it is low: with VREF on it,
* the pass gate's pull-up fed 8.5 nA through XM2C into the off tail (fs_cold, 70 C, EN low).
XCGS  vcg   eni   vref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCGR  vcg   enb   vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1C  d1    vcg   n1c  vss sky130_fd_pr__nfet_01v8_lvt w=7  l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM2C  pg    vcg   n2c  vss sky130_fd_pr__nfet_01v8_lvt w=7  l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
* n1c and n2c to vss while enb is high. With vcg at vss both float, and the rail's discharge
* at EN's fall (through Cc, and through fb on XM1's gate) took them, the tail and the boost's
* stack to -0.44 V (fs_cold). At an enable 2 us later XM2C then pulled pg to vss at once, and
* the rail rose to 1.62 V (tt, code 63, the start-up bench's re-enable).
XN1Z  n1c   enb   vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2Z  n2c   enb   vss  vss sky130_fd_pr__nfet_01v8_lvt w=2  l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pass device: L 1 for ro (loop gain); W 8 for > 5 uA at 0.52 V Vsd (1.62 V, 1.10 V rail)
XMP   rail  pg    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=8  l=1   ad=2.32 as=2.32 pd=16.58 ps=16.58
* pg to VDD, 0.81 pF: ten times what pg sees to vss and the rail, so the pass device's Vsg
* keeps still when VDD moves. MIM: 2 fF/um2 x (20.15)^2.
XCV   pg    vdd   sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* Cc 2.6 pF from the rail into n2c (cascode compensation): UGF = beta gm1/(2 pi Cc) ~ 0.08-0.13
* MHz. MIM: 2 fF/um2 x (36.15)^2.
XCC   n2c   rail  sky130_fd_pr__cap_mim_m3_1 w=36 l=36
* Cout 4 pF: output pole gm_pass/(2 pi (Cout + Cload)); 44.57 x 44.57 -> 4.00 pF
XCO   rail  vss   sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57

* Internal enable eni = (EN and pok) or gate: the LDO keeps the ring running after EN falls
* until the level shifter's gate has closed. enb = AOI21, PMOS at L 1 against leakage.
* enb rises in about 0.15 us through an always-on L 20 header (XEPH), so that the switches it
* turns off (XUBQ, XLBQ) hand their channel charge back to vdd, and n1c and n2c are held
* before the rail starts to fall.
XEPH  eph   vss   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEP3  ea    gate  eph  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEP1  enb   en    ea   vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEP2  enb   pok   ea   vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEN1  enb   en    eb   vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEN2  eb    pok   vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEN3  enb   gate  vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* eni rises in about 0.1 us through an always-on L 20 header, so that the switches it turns off
* below hand their channel charge back to vdd while still conducting (n1x, c1o and their headers
* rose 100-160 mV above VDD with a 3 ns edge). The L 20 device has its gate on vss: as the
* switch, its gate charge coupled enb's rise onto eni (0.46 V above VDD at EN's fall).
* eni falls in about 40 ns through an always-on L 20 footer (XEIF): with a 2 ns fall the tail
* switches it turns off kicked c2e, c2s and sk2 to -0.13 to -0.19 V.
XEIH  eih   vss   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEIP  eni   enb   eih  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEIF  eif   vdd   vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEIN  eni   enb   eif  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* EN's fast edge couples through XEP1 and XEN1 onto enb and ea, which rose 161 mV and 160 mV
* above VDD at an enable (fs_cold); 53 fF on each holds the kick at about a tenth of that.
* ea's goes to vdd, because ea floats while EN, pok and gate are high: to vss it held ea 267 mV
* above VDD after a fall of VDD from 1.8 V to 1.0 V in 1 us. MIM: 2 fF/um2 x (5.15)^2.
XCEN  enb   vss   sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCEA  ea    vdd   sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* 20 fF on gate: the level shifter's inverter kicked it 119-127 mV above VDD through its
* Miller capacitance as the gate closed (fs_cold). MIM: 2 fF/um2 x (3.15)^2.
XCGA  gate  vss   sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* Pass gate to vdd while eni is low. A switch of L 1 next to pg, behind an always-on L 4 device
* that sets the pull-up: a 0.42/4 switch put its channel charge on pg at each enable (pg 2.07 V
* at fs_cold, 1.98 V).
XMEH  pgh   vss   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* A second switch in series (XMEQ) stops the pull-up's leakage at fs, 125 C, which outweighed
* the OTA and left fb 16 mV low.
XMEQ  pgq   eni   pgh  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEP  pg    eni   pgq  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Start-up hold. While the pass device is off the rail floats, and the pass gate's fall couples
* onto it, whatever the slew rate. So after EN rises the rail stays clamped and the pass gate is
* pulled down at 1 uA until a replica of the pass device (XSN, 1/19 of it) carries
* the 20 nA of XSK, that is until the pass device conducts about 0.4 uA. sn then latches
* through XSKP and releases the rail; no current flows in this part afterwards.
XSN   sn    pg    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSK   sk    ibias vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSE   sk2   eni   sk   vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSH   sn    snb   sk2  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSR   sn    enb   vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* keeper weak against the reset XSR
XSKP  sn    snb   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSIP  snb   sn    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSIN  snb   sn    vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* rail to vss while EN is low and during the hold; W 1 keeps the rail within -5 mV of vss.
* L 4 stretches the discharge at EN's fall to about 0.2 us, so that Cc's current through XN2Z
* stays small (n2c -0.11 V with L 0.35).
XMRD  rail  snb   vss  vss sky130_fd_pr__nfet_01v8_lvt w=1    l=4    ad=0.29 as=0.29 pd=2.58 ps=2.58
* pass gate pull-down during the hold, 1 uA
XZB   zb    ibias vss  vss sky130_fd_pr__nfet_01v8_lvt w=20   l=2    ad=5.8 as=5.8 pd=40.58 ps=40.58
XZE   zb2   eni   zb   vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XZH   pg    snb   zb2  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Rise boost: 0.3 uA more tail from the release (sn) until the loop has closed (c1b low), so
* the rail slews at 0.38 V/us instead of 0.15 V/us. It ends on the detector, late by its
* delay, so the rail overshoots by up to 8% before ready; the timer covers the settling.
XBB   bb    ibias vss  vss sky130_fd_pr__nfet_01v8_lvt w=6    l=2    ad=1.74 as=1.74 pd=12.58 ps=12.58
XBS1  bb2   sn    bb   vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBS2  bb3   c1b   bb2  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBS3  tail  n1    bb3  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Loop-closed detector, on from eni until latched. The 3:1 pair trips at fb = VREF - 48 mV
* (static), against an offset sigma of 2.6 mV (40 mismatch samples at tt, ss_cold, sf_cold and
* ff_hot): 18 sigma. Its 0.3 uA tail costs nothing once latched, and keeps its delay near 0.2 us
* on a fb ramp of 0.2 V/us. c1o high = open.
XC1S  c1s   ibias vss  vss sky130_fd_pr__nfet_01v8_lvt w=3    l=1    ad=0.87 as=0.87 pd=6.58 ps=6.58
XC1E  c1e   eni   c1s  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1G  c1t   n1    c1e  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1A  c1d   vref  c1t  vss sky130_fd_pr__nfet_01v8_lvt w=3    l=3    ad=0.87 as=0.87 pd=6.58 ps=6.58
XC1B  c1o   fb    c1t  vss sky130_fd_pr__nfet_01v8_lvt w=9    l=3    ad=2.61 as=2.61 pd=18.58 ps=18.58
XC1M  c1d   c1d   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=2    l=6    ad=0.58 as=0.58 pd=4.58 ps=4.58
XC1N  c1o   c1d   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=2    l=6    ad=0.58 as=0.58 pd=4.58 ps=4.58
* c1o held high while eni is low or once latched (detector off); switch and header as for pg.
* XC1Q at L 2: at L 4 its channel charge lifted c1o 111 mV above VDD as n1 rose at EN's fall,
* and at L 1 its fast pull-up kicked cl 157 mV above VDD at each latch.
XC1H  c1h   vss   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1R  c1o   eni   c1h  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1Q  c1o   n1    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* skewed inverter, trips early in c1o's fall (PMOS L 1 against leakage, NMOS L 6)
XC1IP cl    c1o   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1IN cl    c1o   vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=6    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* c1o's rise at the latch kicks cl above VDD through the inverter's gate charge; 20 fF holds it.
* MIM: 2 fF/um2 x (3.15)^2.
XCCL  cl    vss   sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC2IP c1b   cl    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2IN c1b   cl    vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Timer: 40 nA into t while closed and not latched, about 4.5 us to VREF (five loop time
* constants), so that the ring starts on a rail within 1% after the boost's overshoot; reset while open
XTS   tsk   ibias vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.05 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTC   tsk2  cl    tsk  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTG   pd    n1    tsk2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPD  pd    pd    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPT  t     pd    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCT   t     vss   sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XRT1  t     c1b   xr   vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRT2  xr    n1    vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 20 fF: n1's fall at the latch kicked xr to -0.18 V. MIM: 2 fF/um2 x (3.15)^2.
XCXR  xr    vss   sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* timer against VREF, on from eni until latched; n1x high while t < VREF
* 40 nA tail: at fs, 125 C the PMOS leakage on n1x outweighed the former 10 nA, and the chain
* never latched (design review R51)
XC2S  c2s   ibias vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.05 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2E  c2e   eni   c2s  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2G  c2t   n1    c2e  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2A  c2d   vref  c2t  vss sky130_fd_pr__nfet_01v8_lvt w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2B  n1x   t     c2t  vss sky130_fd_pr__nfet_01v8_lvt w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2M  c2d   c2d   c2v  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2N  n1x   c2d   c2v  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Header off once latched: otherwise XC2M feeds 2.6 uA through XC2A and XC2B (t is high) into
* n1x, which XN1K holds low.
XC2H  c2v   rdyv   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* n1x high while eni is low; switches and header as for pg (a 0.42/4 switch lifted n1x to 2.40 V)
XMPH  n1h   vss   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 20 fF holds the channel charge of the two switches at EN's rise (n1x 105 mV above VDD without)
XCN1X n1x   vss   sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMPQ  n1q   eni   n1h  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPE  n1x   eni   n1q  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Ready latch: n1 = NAND(eni, n1b), low = latched. XN1K holds n1x low once latched, so the
* detector, timer and comparator can be switched off and a later dip of fb never clamps the
* ring again; eni low clears it.
XN1K  n1x   rdyv   vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* inverter, skewed to trip early in n1x's fall; PMOS L 2 against leakage (4.3 nA at L 1, fs,
* 70 C, 1.98 V), so less skew
XN1P  n1b   n1x   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1N  n1b   n1x   vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2P  n1    eni   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN3P  n1    n1b   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2N  n1    eni   nx   vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN3N  nx    n1b   vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 20 fF: n1b's fall at EN's fall kicked nx to -0.12 V
XCNX  nx    vss   sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* rdy in the rail domain (a gate above the rail keeps the PMOS off); L 2 for small crossover
XMRP  rdy   n1    rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRN  rdy   n1    vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* n1's fall of VDD couples through XMRN and XMRP onto rdy while neither holds it: rdy went to
* -0.30 V for 2 ns at fs_cold. 150 fF holds the kick to a sixth. MIM: 2 fF/um2 x (8.65)^2.
XCRD  rdy   vss   sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
* latched state in the VDD domain; a slow rise as for eni, for the header XC2H (c2v rose
* 197 mV above VDD with a fast one)
XLAH  lah   vss   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLAP  rdyv   n1    lah  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLAN  rdyv   n1    vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* READY follows rdy by about 2.7 us (40 nA from VDD to VDD/2 on t2): the ring's first periods
* after its release are up to 15% short (fs_cold, code 0: 326 ns against 382 ns, settled after
* about 2 us), with the rail already within 0.3%. t2 is recharged at once when rdyv falls.
* two in series against leakage at fs, 125 C, where one L 1 device outweighed the sink
XQQ   t2q   rdyv   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQR   t2    rdyv   t2q  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQE   t2    rdyv   q1   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 40 nA, not 10.5 nA: at fs, 125 C leakage held READY 15 us behind rdy with 10.5 nA
XQS   q1    ibias vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.05 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 20 fF: rdyv's fall at EN's fall kicked q1 to -80 mV. MIM: 2 fF/um2 x (3.15)^2.
XCQ1  q1    vss   sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* MIM: 2 fF/um2 x (7.25)^2 = 105 fF. It goes to vdd, so that t2 follows VDD up from 0: to vss
* it held t2 low and READY high from VDD 0.5 V to 0.74 V on a 10 us ramp (ss_cold).
XCQ   t2    vdd   sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
* ready = NOT t2 through three inverters: gates CLK in the level shifter and is the macro's
* READY pin. With one, the slow fall of t2 on a rising VDD (100 us ramp, tt) gave READY a
* 10 ns glitch low just after its rise. XR1P and XRYP are off with VDD across them while EN is
* low: L 2 against leakage.
XR1P  r1    t2    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR1N  r1    t2    vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Window timer: t3 is charged while the rail is out of its window and falls at 40 nA once it is
* back, so READY returns about 2.3 us after the rail (from VDD to VDD/2 on 105 fF).
* XW3R is off with VDD across while EN is low: a stack of two against leakage
XW3Q  w3    inw   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XW3R  t3    inw   w3   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XW3E  t3    inw   q3   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XW3S  q3    ibias vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.05 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC3   t3    vdd   sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
XW4P  w1    t3    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XW4N  w1    t3    vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* r2 = NAND(r1, pok, w1): READY falls with pok at once, before the level shifter's gate closes
* (eni holds the LDO on until then), and whenever the rail leaves its window
XR2P  r2    r1    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR2Q  r2    pok   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR2R  r2    w1    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR2N  r2    r1    ra   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR2M  ra    pok   rb   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR2S  rb    w1    vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRYP  ready r2    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRYN  ready r2    vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Rail window: inw low while fb is more than about 14 mV from VREF. A slow copy of fb, taken at
* each enable and held from READY's first rise, was tried as the reference so that the OTA's
* offset would drop out: whenever the ready chain latched on an unsettled rail (the dip after the
* start-up's overshoot at tt, code 0; a re-enable at tt, code 63) the copy was taken there and
* held READY low for good. Each comparator's own offset is the half tail of its degenerated side (24 nA
* from IBIAS at tt) times 566 kohm: 14.1-17.2 mV over the corners, 10.3-17.0 mV over eight
* mismatch samples at tt. A weak-inversion pair of unequal widths gave 12-24 mV over the
* corners (PTAT times the slope factor). The tails run from eni, so that the comparators
* (mirror nodes of about 0.3 pF at 12 nA) have settled by the time READY rises.
* res_high_po w=0.35: l = 567 um -> 566 kohm at tt. Pairs sized for offset, tails at L 8 for
* matching (W 1 L 4 gave 1.5 times the spread); a 0.42/40 mirror left too little swing.
XWU   wu    ibias vss  vss  sky130_fd_pr__nfet_01v8_lvt w=2    l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
XWUE  tu    eni   wu   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWL   wl    ibias vss  vss  sky130_fd_pr__nfet_01v8_lvt w=2    l=8    ad=0.58 as=0.58 pd=4.58 ps=4.58
XWLE  tl    eni   wl   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The comparators read fbw: VREF until the loop has closed (cl) or the chain has latched, fb
* after. With fb on their inputs during the rail's rise, the rise coupled through the 112 um2
* input devices onto their 12 nA drains: ou went 348 mV and dl 137 mV above VDD (fs_cold).
XFB1  fbw   cl    fb   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFB2  fbw   rdyv  fb   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFR1  fbw   c1b   fr   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFR2  fr    n1    vref vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* upper edge: ou low when fb > VREF + 14 mV
XU1   ou    fbw   su   vss  sky130_fd_pr__nfet_01v8_lvt w=14 l=8 ad=4.06 as=4.06 pd=28.58 ps=28.58
XRU   su    tu    vss  sky130_fd_pr__res_high_po w=0.35 l=567
XU2   du    vref  tu   vss  sky130_fd_pr__nfet_01v8_lvt w=14 l=8 ad=4.06 as=4.06 pd=28.58 ps=28.58
XU3   du    du    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=20   ad=0.29 as=0.29 pd=2.58 ps=2.58
XU4   ou    du    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=20   ad=0.29 as=0.29 pd=2.58 ps=2.58
* lower edge: ol low when fb < VREF - 14 mV
XL1   dl    fbw   tl   vss  sky130_fd_pr__nfet_01v8_lvt w=14 l=8 ad=4.06 as=4.06 pd=28.58 ps=28.58
XL2   ol    vref  sl   vss  sky130_fd_pr__nfet_01v8_lvt w=14 l=8 ad=4.06 as=4.06 pd=28.58 ps=28.58
XRL   sl    tl    vss  sky130_fd_pr__res_high_po w=0.35 l=567
XL3   dl    dl    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=20   ad=0.29 as=0.29 pd=2.58 ps=2.58
XL4   ol    dl    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=1    l=20   ad=0.29 as=0.29 pd=2.58 ps=2.58
* ou, ol and the mirror nodes rose up to 0.41 V above VDD about 1 us after each enable
* (fs_cold) with nothing on them but the devices: 120 fF on ou and ol (130 mV with 50 fF, 104 mV
* with 100 fF once the rail's discharge was slowed), 50 fF on du and dl. They go to vss: to vdd
* they carried VDD's ripple onto fb (rail/VDD -18.6 dB against -20.3 dB, tt, code 0).
* MIM: 2 fF/um2 x (7.75)^2 and (5.15)^2.
XCOU  ou    vss   sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
XCOL  ol    vss   sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
XCDU  du    vss   sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCDL  dl    vss   sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* oub = NOR(ou, enb), olb = NOR(ol, enb): low while eni is low, when ou and ol float.
* XUBQ and XLBQ at L 4 against leakage (2.9 nA each at L 1, fs, 70 C). Their channel charge
* at enb's rise put lbq 200 mV above VDD with 20 fF on it and a fast enb: 53 fF to vdd and
* the slow enb hold it under 60 mV. MIM: 2 fF/um2 x (5.15)^2.
XUBQ  ubq   enb   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUBP  oub   ou    ubq  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUBN  oub   ou    vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUBR  oub   enb   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLBQ  lbq   enb   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLBP  olb   ol    lbq  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLBN  olb   ol    vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLBR  olb   enb   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCUB  ubq   vdd   sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCLB  lbq   vdd   sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* inw = AND(NOT oub, NOT olb)
XIWP  iw    oub   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIWQ  inw   olb   iw   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIWN  inw   oub   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIWM  inw   olb   vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads (route in um)
CWts   ts   vss {wire0 + 5*wireum}
CWtail tail vss {wire0 + 20*wireum}
CWd1   d1   vss {wire0 + 20*wireum}
CWpg   pg   vss {wire0 + 60*wireum}
CWvcg  vcg  vss {wire0 + 20*wireum}
CWn1c  n1c  vss {wire0 + 10*wireum}
CWn2c  n2c  vss {wire0 + 20*wireum}
CWp3   p3   vss {wire0 + 5*wireum}
CWp4   p4   vss {wire0 + 5*wireum}
CWenb  enb  vss {wire0 + 10*wireum}
CWeni  eni  vss {wire0 + 60*wireum}
CWea   ea   vss {wire0 + 5*wireum}
CWeb   eb   vss {wire0 + 5*wireum}
CWeph  eph  vss {wire0 + 5*wireum}
CWeif  eif  vss {wire0 + 5*wireum}
CWpgh  pgh  vss {wire0 + 5*wireum}
CWpgq  pgq  vss {wire0 + 5*wireum}
CWc1h  c1h  vss {wire0 + 5*wireum}
CWn1h  n1h  vss {wire0 + 5*wireum}
CWn1q  n1q  vss {wire0 + 5*wireum}
CWsn   sn   vss {wire0 + 30*wireum}
CWsnb  snb  vss {wire0 + 40*wireum}
CWsk   sk   vss {wire0 + 5*wireum}
CWsk2  sk2  vss {wire0 + 5*wireum}
CWzb   zb   vss {wire0 + 5*wireum}
CWzb2  zb2  vss {wire0 + 5*wireum}
CWbb   bb   vss {wire0 + 5*wireum}
CWbb2  bb2  vss {wire0 + 5*wireum}
CWbb3  bb3  vss {wire0 + 10*wireum}
CWc1s  c1s  vss {wire0 + 5*wireum}
CWc1e  c1e  vss {wire0 + 5*wireum}
CWc1t  c1t  vss {wire0 + 10*wireum}
CWc1d  c1d  vss {wire0 + 15*wireum}
CWc1o  c1o  vss {wire0 + 15*wireum}
CWcl   cl   vss {wire0 + 30*wireum}
CWc1b  c1b  vss {wire0 + 40*wireum}
CWtsk  tsk  vss {wire0 + 5*wireum}
CWtsk2 tsk2 vss {wire0 + 5*wireum}
CWpd   pd   vss {wire0 + 10*wireum}
CWt    t    vss {wire0 + 15*wireum}
CWxr   xr   vss {wire0 + 5*wireum}
CWc2s  c2s  vss {wire0 + 5*wireum}
CWc2e  c2e  vss {wire0 + 5*wireum}
CWc2t  c2t  vss {wire0 + 10*wireum}
CWc2d  c2d  vss {wire0 + 15*wireum}
CWc2v  c2v  vss {wire0 + 5*wireum}
CWn1x  n1x  vss {wire0 + 15*wireum}
CWn1b  n1b  vss {wire0 + 10*wireum}
CWn1   n1   vss {wire0 + 60*wireum}
CWnx   nx   vss {wire0 + 5*wireum}
CWrdyv rdyv  vss {wire0 + 30*wireum}
CWlah  lah  vss {wire0 + 5*wireum}
CWeih  eih  vss {wire0 + 5*wireum}
CWt2   t2   vss {wire0 + 10*wireum}
CWt2q  t2q  vss {wire0 + 5*wireum}
CWq1   q1   vss {wire0 + 5*wireum}
CWr1   r1   vss {wire0 + 5*wireum}
CWr2   r2   vss {wire0 + 5*wireum}
CWra   ra   vss {wire0 + 5*wireum}
CWrb   rb   vss {wire0 + 5*wireum}
CWwu   wu   vss {wire0 + 5*wireum}
CWtu   tu   vss {wire0 + 10*wireum}
CWwl   wl   vss {wire0 + 5*wireum}
CWtl   tl   vss {wire0 + 10*wireum}
CWou   ou   vss {wire0 + 15*wireum}
CWdu   du   vss {wire0 + 10*wireum}
CWdl   dl   vss {wire0 + 10*wireum}
CWol   ol   vss {wire0 + 15*wireum}
CWubq  ubq  vss {wire0 + 5*wireum}
CWlbq  lbq  vss {wire0 + 5*wireum}
CWoub  oub  vss {wire0 + 5*wireum}
CWolb  olb  vss {wire0 + 5*wireum}
CWiw   iw   vss {wire0 + 5*wireum}
CWinw  inw  vss {wire0 + 20*wireum}
CWsu   su   vss {wire0 + 5*wireum}
CWsl   sl   vss {wire0 + 5*wireum}
CWt3   t3   vss {wire0 + 10*wireum}
CWw3   w3   vss {wire0 + 5*wireum}
CWq3   q3   vss {wire0 + 5*wireum}
CWw1   w1   vss {wire0 + 5*wireum}
CWfbw  fbw  vss {wire0 + 30*wireum}
CWfr   fr   vss {wire0 + 5*wireum}

.ends sylrosc_ldo
