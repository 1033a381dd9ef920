* sylrosc_ldo: capless LDO for the ring's rail, with start-up hold and ready flag
* ad = as = W*0.29, pd = ps = 2*(W+0.29). rail = VREF/beta, beta from sylrosc_ladder on fb.
.subckt sylrosc_ldo vdd vss en pok gate vref fb ibias rail rdy ready

* Wire loads, since the block stays a schematic: one capacitor to vss on each internal net of
* 0.5 fF plus 0.1 fF per um of route, lengths from a floorplan of about 150 x 100 um.
.param wire0=0.5f wireum=0.1f

* bias: 100 nA diode, 0.2 uA tail
XMB   ibias ibias vss  vss sky130_fd_pr__nfet_01v8_lvt w=2  l=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT   ts    ibias vss  vss sky130_fd_pr__nfet_01v8_lvt w=4  l=2   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS   tail  en    ts   vss sky130_fd_pr__nfet_01v8_lvt w=1  l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OTA: fb on the mirror-diode side, so fb up -> pg up -> rail down.
* Offset sigma: pair 1.1 mV (48 um2 each), mirror 1.9 mV times gm3/gm1 = 0.6, so 1.6 mV in all.
* The mirror is square, in weak inversion (Vdsat ~0.09 V), so XM4 stays saturated at the 0.29 V
* that the pass device leaves it at ff_hot and light load. Its pole is gm3/C(d1) = 1.4 uS /
* 0.37 pF = 0.6 MHz, with a zero at 1.2 MHz.
XM1   d1    fb    tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2   pg    vref  tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM3   d1    d1    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=8  l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4   pg    d1    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=8  l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pass device: L 1 for ro (loop gain); W 8 for > 5 uA at 0.52 V Vsd (1.62 V, 1.10 V rail)
XMP   rail  pg    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=8  l=1   ad=2.32 as=2.32 pd=16.58 ps=16.58

* Miller Cc 1.3 pF: UGF = beta gm1/(2 pi Cc) ~ 0.18-0.25 MHz. Rz is above 1/gm_pass at every
* load, so its zero is in the left half plane near 0.5-0.7 MHz, where it returns the phase of
* the mirror's pole (240 kohm gives 59 deg at sf_cold code 0).
* res_high_po w=0.35: R = 718 (head) + 996.5 x (l + 0.247) ohm at tt -> l = 300 um: 299.9 kohm.
XRZ   pg    zc    vss  sky130_fd_pr__res_high_po w=0.35 l=300
* MIM: C = 2 fF/um2 x (w+0.15)(l+0.15): 25.35 x 25.35 -> 1.30 pF
XCC   zc    rail  sky130_fd_pr__cap_mim_m3_1 w=25.35 l=25.35
* Cout 4 pF: output pole gm_pass/(2 pi (Cout + Cload)); 44.57 x 44.57 -> 4.00 pF
XCO   rail  vss   sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57

* enable
XMIP  enb   en    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN  enb   en    vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pass gate to vdd while EN is low; L 4 leaks 0.1 nA at ff_hot (81 nA at L 0.35)
XMEP  pg    en    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Start-up hold. While the pass device is off the rail floats, and Cc couples about a fifth of
* the pass gate's fall onto it, whatever the slew rate. So after EN rises the rail stays clamped
* and zc is pulled down at 1 uA until a replica of the pass device (XSN, 1/19 of it) carries
* the 20 nA of XSK, that is until the pass device conducts about 0.4 uA. sn then latches
* through XSKP and releases the rail; no current flows in this part afterwards.
XSN   sn    pg    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSK   sk    ibias vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSE   sk2   en    sk   vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSH   sn    snb   sk2  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSR   sn    enb   vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* keeper weak against the reset XSR
XSKP  sn    snb   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSIP  snb   sn    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSIN  snb   sn    vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* rail to vss while EN is low and during the hold; W 1 keeps the rail within -5 mV of vss
* against the 1.2 uA that Cc draws while zc falls
XMRD  rail  snb   vss  vss sky130_fd_pr__nfet_01v8_lvt w=1    l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* zc pull-down during the hold, 1 uA
XZB   zb    ibias vss  vss sky130_fd_pr__nfet_01v8_lvt w=20   l=2    ad=5.8 as=5.8 pd=40.58 ps=40.58
XZE   zb2   en    zb   vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XZH   zc    snb   zb2  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Rise boost: 0.3 uA more tail from the release (sn) until the loop has closed (c1b low), so
* the rail slews at 0.38 V/us instead of 0.15 V/us. It ends on the detector, late by its
* delay, so the rail overshoots by up to 8% before ready; the timer covers the settling.
XBB   bb    ibias vss  vss sky130_fd_pr__nfet_01v8_lvt w=6    l=2    ad=1.74 as=1.74 pd=12.58 ps=12.58
XBS1  bb2   sn    bb   vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBS2  bb3   c1b   bb2  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBS3  tail  n1    bb3  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Loop-closed detector, on from EN until ready. The 3:1 pair trips at fb = VREF - 48 mV
* (static), against an offset sigma of 2.6 mV (40 mismatch samples at tt, ss_cold, sf_cold and
* ff_hot): 18 sigma. Its 0.3 uA tail costs nothing once ready, and keeps its delay near 0.2 us
* on a fb ramp of 0.2 V/us. c1o high = open.
XC1S  c1s   ibias vss  vss sky130_fd_pr__nfet_01v8_lvt w=3    l=1    ad=0.87 as=0.87 pd=6.58 ps=6.58
XC1E  c1e   en    c1s  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1G  c1t   n1    c1e  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1A  c1d   vref  c1t  vss sky130_fd_pr__nfet_01v8_lvt w=3    l=3    ad=0.87 as=0.87 pd=6.58 ps=6.58
XC1B  c1o   fb    c1t  vss sky130_fd_pr__nfet_01v8_lvt w=9    l=3    ad=2.61 as=2.61 pd=18.58 ps=18.58
XC1M  c1d   c1d   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=2    l=6    ad=0.58 as=0.58 pd=4.58 ps=4.58
XC1N  c1o   c1d   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=2    l=6    ad=0.58 as=0.58 pd=4.58 ps=4.58
* c1o held high while EN is low or once ready (detector off)
XC1R  c1o   en    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1Q  c1o   n1    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* skewed inverter, trips early in c1o's fall
XC1IP cl    c1o   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC1IN cl    c1o   vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2IP c1b   cl    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2IN c1b   cl    vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* timer: 40 nA into t while closed and not ready, about 1.8 us to VREF; reset while open
XTS   tsk   ibias vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.05 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTC   tsk2  cl    tsk  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTG   pd    n1    tsk2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPD  pd    pd    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPT  t     pd    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCT   t     vss   sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XRT1  t     c1b   xr   vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRT2  xr    n1    vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* timer against VREF, on from EN until ready; n1x high while t < VREF
XC2S  c2s   ibias vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4.2  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2E  c2e   en    c2s  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2G  c2t   n1    c2e  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2A  c2d   vref  c2t  vss sky130_fd_pr__nfet_01v8_lvt w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2B  n1x   t     c2t  vss sky130_fd_pr__nfet_01v8_lvt w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2M  c2d   c2d   c2v  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2N  n1x   c2d   c2v  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Header off once ready: otherwise XC2M feeds 2.6 uA through XC2A and XC2B (t is high) into
* n1x, which XN1K holds low.
XC2H  c2v   ready vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPE  n1x   en    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Ready latch: n1 = NAND(en, n1b), low = ready. XN1K holds n1x low once ready, so the
* detector, timer and comparator can be switched off and a later dip of fb never clamps the
* ring again; EN low clears it.
XN1K  n1x   ready vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* skewed inverter, trips early in n1x's fall
XN1P  n1b   n1x   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1N  n1b   n1x   vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2P  n1    en    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN3P  n1    n1b   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2N  n1    en    nx   vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN3N  nx    n1b   vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* rdy in the rail domain (a gate above the rail keeps the PMOS off); L 2 for small crossover
XMRP  rdy   n1    rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRN  rdy   n1    vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ready in the VDD domain, gates CLK
XRYP  ready n1    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRYN  ready n1    vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads (route in um)
CWts   ts   vss {wire0 + 5*wireum}
CWtail tail vss {wire0 + 20*wireum}
CWd1   d1   vss {wire0 + 20*wireum}
CWpg   pg   vss {wire0 + 60*wireum}
CWzc   zc   vss {wire0 + 30*wireum}
CWenb  enb  vss {wire0 + 30*wireum}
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

.ends sylrosc_ldo
