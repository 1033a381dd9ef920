* sylrosc_por: VDD-valid detector (power-on reset)
* ad = as = W*0.29, pd = ps = 2*(W+0.29). IBIAS flows into the LDO's diode (2/2), which sets ibias.
.subckt sylrosc_por vdd vss ibias pok

* Wire loads, since the block stays a schematic: 0.5 fF plus 0.1 fF per um of route on each
* internal net, from a floorplan of about 40 x 30 um. XD and XM are each one long channel,
* modelled as segments of L 20 because the kit's models end there; each joint gets the 0.5 fF.
.param wire0=0.5f wireum=0.1f

* Threshold: VDD = Vgs(XD) + Vgs(XM), both long NMOS at 3-7 uA per square, where the
* lvt device's Vgs is nearly flat over 0-70 C (-0.3 mV/K); a PMOS or a low-density device in
* the path doubled the spread. Rising 1.32-1.53 V, falling 1.24-1.46 V, 26-60 nA at 1.8 V, over
* the five corners at 0 and 70 C, nominal and five mismatch seeds (benches/por.sp). Both
* reference currents are copies of IBIAS, so IBIAS must be valid before VDD reaches 1.2 V: the
* comparisons of MOS currents alone that were tried tripped at 0.3-0.7 V, in proportion to
* absolute temperature.

* stack diode XD, L 140 (seven segments)
XD1 vdd  vdd  d1   vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2 d1   vdd  d2   vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD3 d2   vdd  d3   vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD4 d3   vdd  d4   vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD5 d4   vdd  d5   vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD6 d5   vdd  d6   vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD7 d6   vdd  s    vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sinks: 10.5 nA always, 10.5 nA more until pok (hysteresis 54-86 mV)
XR1  s    ibias vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR2  s    ibias hs   vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRS  hs   x    vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* detector XM (L 120, six segments) against a 10.5 nA PMOS source; x high = VDD not valid
XPB  pm   ibias vss  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD  pm   pm   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPU  x    pm   vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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

* wire loads (route in um)
CWs    s    vss {wire0 + 20*wireum}
CWhs   hs   vss {wire0 + 5*wireum}
CWpm   pm   vss {wire0 + 10*wireum}
CWx    x    vss {wire0 + 15*wireum}
CWd1   d1   vss {wire0}
CWd2   d2   vss {wire0}
CWd3   d3   vss {wire0}
CWd4   d4   vss {wire0}
CWd5   d5   vss {wire0}
CWd6   d6   vss {wire0}
CWm1   m1   vss {wire0}
CWm2   m2   vss {wire0}
CWm3   m3   vss {wire0}
CWm4   m4   vss {wire0}
CWm5   m5   vss {wire0}

.ends sylrosc_por
