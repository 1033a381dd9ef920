* sylrosc_ldo: capless LDO that makes the ring's rail, with the rail-domain ready flag rdy.
* NMOS-input 5T OTA (PMOS mirror load) -> pfet_01v8_lvt pass device; Miller Cc + nulling Rz from
* the pass gate to the rail; Cout to vss. rail = VREF/beta, beta = V(fb)/V(rail) from sylrosc_ladder.
* Polarity: fb drives the pair device whose drain is the mirror diode (d1), vref the one whose drain
* is the OTA output (pg): fb up -> pg up -> pass Vsg down -> rail down (negative feedback).
*
* Offset (Pelgrom, kit: Avt(nfet_01v8_lvt) = 5.46 mV.um, Avt(pfet_01v8_lvt) = 10.9 mV.um per device):
*   pair  10 x 2.5 um (25 um2):  sqrt(2) x 5.46/5.0            = 1.54 mV
*   mirror 0.42 x 17 um (7.1 um2): sqrt(2) x 10.9/2.67 = 5.8 mV, referred by gm_p/gm_1 ~ 0.17
*          (mirror in strong inversion, gm/I ~ 5 /V; pair in weak inversion, gm/I ~ 27 /V) = 1.0 mV
*   total sigma ~ sqrt(1.54^2 + 1.0^2) = 1.8 mV  (<= 2 mV, design review R7)
* Current: OTA tail 0.2 uA + IBIAS diode 0.1 uA + rdy block ~70 nA nominal (comparators 20 + 10 nA,
* timer 40 nA); measured +25 nA (code 0) / +48 nA (code 63) over whole clock periods against the
* old timer at tt (/tmp/run_rdy su_tt_*_orig/v4).
*
* EN low (VDD logic): tail switch off, pass gate pulled to vdd, rail pulled to vss, timer reset,
* rdy low. EN high: the OTA pulls the pass gate down and the rail slews at Itail/Cc ~ 0.15 V/us;
* rdy: comparator 1 sees the loop close (fb within ~25 mV of vref, code-independent), then an
* IBIAS timer into a MIM is compared against VREF by comparator 2 (design review R4: the ring is
* held until the rail has settled). Measured rdy - closed: 1.4 (ff_hot) .. 2.7 us (ss_cold).
* While the pass gate falls from vdd to its threshold (~2.5 us) Cc couples the rail ~ -20 mV.
*
* Units: um (the kit's models set scale 1e-6). ad = as = W x 0.29, pd = ps = 2 (W + 0.29).

.subckt sylrosc_ldo vdd vss en vref fb ibias rail rdy ready

* ---- bias: IBIAS (100 nA pushed in by the bench) into a diode NMOS; W/L = 1 keeps it near weak
* inversion so the mirrored tail keeps its current with Vds ~ 0.1-0.15 V (tail node ~0.25 V at tt).
XMB   ibias ibias vss  vss sky130_fd_pr__nfet_01v8_lvt w=2  l=2   ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail: 2 x the diode -> 0.2 uA (0.1 uA a side, pair in weak inversion, gm1 ~ 2.7 uS)
XMT   ts    ibias vss  vss sky130_fd_pr__nfet_01v8_lvt w=4  l=2   ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail switch: off while EN is low; short and 1 um wide so it drops < 10 mV at 0.2 uA
XMS   tail  en    ts   vss sky130_fd_pr__nfet_01v8_lvt w=1  l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- OTA
* input pair: 25 um2 each for offset (see header); W/L = 4 for weak inversion at 0.1 uA
* (tail headroom at ss_cold with VREF = 0.60 V). Its gate is the fb (tap) node load, ~40 fF.
XM1   d1    fb    tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
XM2   pg    vref  tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
* mirror: long and narrow, strong inversion (gm/I ~ 5): its offset referred to the input is
* ~1/6 of its own; its pole (gm_p ~0.5 uS over ~90 fF) sits near 1 MHz, ~3x the loop's UGF.
XM3   d1    d1    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4   pg    d1    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- pass device: moderate inversion at the 0.6-3 uA load (gm_pass ~ 15-35 uS, gm/I ~ 13);
* L = 1 um (not 0.5): its ro doubles the second stage's gain (loop gain 58 -> 66 dB at code 0) and
* its Vsg rises toward the mirror's, keeping XM4 saturated (systematic offset 3.9 -> 2.7 mV);
* W = 8 for the gm and > 5 uA of start-up current at 0.52 V Vsd (1.62 V, 1.10 V rail).
XMP   rail  pg    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=8  l=1   ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- compensation: Miller Cc 1.3 pF (UGF = beta gm1/(2 pi Cc) ~ 0.16-0.22 MHz, code 63-0),
* Rz = 240 kohm, above 1/gm_pass (30-100 kohm) at every load: the RHP zero becomes an LHP zero
* at 1/(2 pi Cc (Rz - 1/gm_pass)) ~ 0.6-0.9 MHz, which returns the phase that the output pole
* gm_pass/(2 pi (Cout + Cload)) ~ 0.4 MHz takes (5 pF stand-in load). Rz = 60 kohm gave PM 50 deg
* at code 0 (tt); 240 kohm gives 66 deg. The pole Rz x C(pg) (~15 fF) sits at ~40 MHz.
* res_high_po w=0.35: R = 718 (head) + 996.5 x (l + 0.247) ohm at tt -> l = 240 um: 240.1 kohm.
XRZ   pg    zc    vss  sky130_fd_pr__res_high_po w=0.35 l=240
* MIM: C = 2 fF/um2 x (w+0.15)(l+0.15): 25.35 x 25.35 -> 1.30 pF
XCC   zc    rail  sky130_fd_pr__cap_mim_m3_1 w=25.35 l=25.35
* Cout 4 pF: output pole gm_pass/(2 pi (Cout + Cload)); 44.57 x 44.57 -> 4.00 pF
XCO   rail  vss   sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57

* ---- enable
* EN inverter (VDD domain), minimum devices
XMIP  enb   en    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN  enb   en    vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pass gate to vdd while EN is low (pass off)
* L = 4 um: at 0.35 um its off leakage (Vsg = 0) was 81 nA at ff_hot, against the OTA's 0.1 uA a
* side: fb stopped 33 mV low (rail 0.709 V at code 0). At 4 um it leaks 0.1 nA.
XMEP  pg    en    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* rail to vss while EN is low: discharges 4 pF + ring in < 1 us (Ron ~ 5 kohm)
XMRD  rail  enb   vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- rdy: loop-closed detector, IBIAS timer, timer-vs-VREF comparator, rail-domain inverter
* comparator 1 (closed): vref on the mirror-diode side, fb on the output side, so the mirror stays
* biased during the slew (fb on the diode side left c1d to recharge: +2 us). fb device 3x the vref
* one: static trip ~ vref - n Vt ln 3 ~ 25 mV; its output c1o then slews ~0.35 V/us on the ~20 nA
* tail, so cl rises at fb = vref - 2..11 mV (measured). Output c1o high = open.
XC1S  c1s   ibias vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1E  c1t   en    c1s  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1A  c1d   vref  c1t  vss sky130_fd_pr__nfet_01v8_lvt w=1  l=1   ad=0.29 as=0.29 pd=2.58 ps=2.58
XC1B  c1o   fb    c1t  vss sky130_fd_pr__nfet_01v8_lvt w=3  l=1   ad=0.87 as=0.87 pd=6.58 ps=6.58
XC1M  c1d   c1d   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1N  c1o   c1d   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* c1o held high (open) while EN is low; L = 4 for low leakage at ff_hot
XC1R  c1o   en    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* skewed inverter (wide short PMOS, weak NMOS): trips at c1o ~1.25 V, early in c1o's slow fall
XC1IP cl    c1o   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC1IN cl    c1o   vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2IP c1b   cl    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2IN c1b   cl    vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* timer: ~40 nA (0.42/1.05 against the 2/2 diode) while closed, and for good once rdy is high (the
* XTR path latches rdy: a later dip of fb cannot re-clamp the ring). 5 x 5 um MIM (53 fF) plus
* ~20 fF of parasitics to 0.6 V: ~0.8 us. 0.42/2.1 gave rdy 0.7 us later than needed at tt.
XTS   tsk   ibias vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.05 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTC   pd    cl    tsk  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTR   pd    rdy   tsk  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPD  pd    pd    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPT  t     pd    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCT   t     vss   sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* t reset while open (c1b high) and rdy low (n1 high): both high while EN is low
XRT1  t     c1b   xr   vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRT2  xr    n1    vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* comparator 2: vref on the diode side (biased from the start), t on the output side; n1x high
* while t < vref. XMPE (L = 4, low leakage) holds n1x high while EN is low.
XC2S  c2s   ibias vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2E  c2t   en    c2s  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2A  c2d   vref  c2t  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2B  n1x   t     c2t  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2M  c2d   c2d   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2N  n1x   c2d   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPE  n1x   en    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* skewed inverter, trips early in n1x's fall; then a plain inverter gives n1 (VDD level)
XN1P  n1b   n1x   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1N  n1b   n1x   vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2P  n1    n1b   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2N  n1    n1b   vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* rail-domain inverter: n1 (VDD level) -> rdy (0..rail); a gate above the rail keeps the PMOS off.
* L = 2 um keeps the crossover current from the rail small.
XMRP  rdy   n1    rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRN  rdy   n1    vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ready copy in the VDD domain, gates CLK
XRYP  ready n1    vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRYN  ready n1    vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends sylrosc_ldo
