* sylrosc_por: VDD-valid detector (power-on reset)
* ad = as = W*0.29, pd = ps = 2*(W+0.29). IBIAS flows into the LDO's diode (2/2), which sets ibias.
.subckt sylrosc_por vdd vss ibias pok

* Wire loads, since the block stays a schematic: 0.5 fF plus 0.1 fF per um of route on each
* internal net, from a floorplan of about 45 x 35 um. XD and XM are each one long channel,
* modelled as segments of L 20 because the kit's models end there; each joint gets the 0.5 fF.
.param wire0=0.5f wireum=0.1f

* Threshold: VDD = Vgs(XD) + Vgs(XM), both long NMOS at 3-7 uA per square, where the
* lvt device's Vgs is nearly flat over 0-70 C (-0.3 mV/K); a PMOS or a low-density device in
* the path doubled the spread. Rising 1.34-1.52 V, falling 1.27-1.45 V, hysteresis 64-88 mV,
* 28-56 nA at 1.8 V, over the five corners at 0 and 70 C, nominal and five mismatch seeds
* (benches/por.sp). Both reference currents are copies of IBIAS, so IBIAS must be valid before
* VDD reaches 1.2 V: the comparisons of MOS currents alone that were tried tripped at 0.3-0.7 V,
* in proportion to absolute temperature.

* Stack diode XD, L 200 (ten segments). The fast path's 8 nA enters s through XF and XR3 takes
* 5 nA more, so XD carries 7.7 nA and is longer than before (L 140 at 11 nA) to keep its current
* density.
XD1  vdd  vdd  d1   vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2  d1   vdd  d2   vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD3  d2   vdd  d3   vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD4  d3   vdd  d4   vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD5  d4   vdd  d5   vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD6  d5   vdd  d6   vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD7  d6   vdd  d7   vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD8  d7   vdd  d8   vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD9  d8   vdd  d9   vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD10 d9   vdd  s    vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sinks: 16 nA always, 8.6 nA more until pok
XR1  s    ibias vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR3  s    ibias vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR2  s    ibias hs   vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=6.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRS  hs   x    vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Detector XM (L 120, six segments) against a 13.5 nA PMOS source; x high = VDD not valid.
* The mirror's reference is a quarter (3.6 nA) to pay for the fast path: XPU is three and a half
* copies of XPD at the same length, which holds its current within 2-7% of the former 1:1 mirror
* over the corners.
XPB  pm   ibias vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD  pm   pm   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPU1 x    pm   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPU2 x    pm   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPU3 x    pm   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPU4 x    pm   pu   vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPU5 pu   pm   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1 x    s    m1   vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2 m1   s    m2   vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM3 m2   s    m3   vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4 m3   s    m4   vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM5 m4   s    m5   vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM6 m5   s    vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* x follows VDD on a fast ramp: with only the 10.5 nA source it lagged, and pok was high from
* VDD 0.2 V to 0.8 V on a 1 us ramp (tt). MIM: 2 fF/um2 x (5.15)^2 = 53 fF.
XCX  x    vdd  sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* output; x sits at a rail once VDD is past either threshold, so L 1 costs no crowbar
XIP  pok  x    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN  pok  x    vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Fast path for a falling VDD (design review R50). XF is a short copy of XD at a lower current
* density, so it stops conducting once VDD - s falls 0.1-0.2 V below XD's own Vgs, which a drop
* faster than s can follow gives and a 100 mV step in 1 us does not. f then holds on XCF while
* XFP pulls it up, XK turns off and XKS takes k low. The latch closes, XPK takes pok low, XFD
* empties s and XFN, XFX take x high. XFP is 8 nA because at 3.6 nA f rose too slowly, and a
* fall from 1.62 V to 1.19 V at 70 C was caught 2.6 us (fs) and 22 us (ss) late. At rest the path
* draws XKS's 6 nA and XR3's 5 nA (tt), of which the mirror gave up 8 nA. Note that the EN-low
* row is then met by less than 1 nA at fs_cold (99.2 nA).
XFP  f    pm   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XF   f    vdd  s    vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10   ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Hold f while VDD falls. Coupled to VDD through XK's and XF's gates alone, f followed it and
* XK stayed on, so pok fell up to 2.3 us late (fs_cold, 70 C).
XCF  f    vss  sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* reader, XK long against leakage since it is off while k falls
XK   k    f    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKS  k    ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKIP kb   k    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKIN kb   k    vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKKP kk   kb   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKKN kk   kb   vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Latch k low until x has been high for about 1.5 us. Emptying s dumps XM's channel charge into x
* for about 1 us, and with the latch released at once x fell back and pok went high again for
* 3.5 us (tt, 1.0 V).
XKF  k    kb   kr   vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKR  kr   pd   vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8    ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Release timer: XKR's gate discharged at 11 nA while x is high. The pull-up is a stack of L 2,
* because one L 1 device leaked enough at fs, 125 C to hold pd high, and the path latched for
* good.
XQP  pd   x    qp   vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQP2 qp   x    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQN  pd   x    qs   vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQS  qs   ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Actions. x is pulled up at once by XFN (to a threshold below VDD) and fully by XFX. XFX is L 8
* because at L 2 its leakage into x raised the thresholds by 55-62 mV at fs, 125 C, and it hangs
* on kk because on k its gate slowed the fall of k by 0.6-1 us.
XFD  s    kb   vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPK  pok  kb   vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFN  vdd  kb   x    vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFX  x    kk   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8    ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads (route in um)
CWs    s    vss {wire0 + 20*wireum}
CWhs   hs   vss {wire0 + 5*wireum}
CWpm   pm   vss {wire0 + 10*wireum}
CWpu   pu   vss {wire0}
CWf    f    vss {wire0 + 5*wireum}
CWk    k    vss {wire0 + 10*wireum}
CWkb   kb   vss {wire0 + 10*wireum}
CWkr   kr   vss {wire0}
CWpd   pd   vss {wire0 + 5*wireum}
CWqs   qs   vss {wire0}
CWqp   qp   vss {wire0}
CWkk   kk   vss {wire0 + 5*wireum}
CWx    x    vss {wire0 + 15*wireum}
CWd1   d1   vss {wire0}
CWd2   d2   vss {wire0}
CWd3   d3   vss {wire0}
CWd4   d4   vss {wire0}
CWd5   d5   vss {wire0}
CWd6   d6   vss {wire0}
CWd7   d7   vss {wire0}
CWd8   d8   vss {wire0}
CWd9   d9   vss {wire0}
CWm1   m1   vss {wire0}
CWm2   m2   vss {wire0}
CWm3   m3   vss {wire0}
CWm4   m4   vss {wire0}
CWm5   m5   vss {wire0}

.ends sylrosc_por
