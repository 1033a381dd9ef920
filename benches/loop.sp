* loop: LDO loop gain and offset at one trim code, loaded by the ring and level shifter
* placeholders, replaced from the transient below
.param iload=1.2u cload=5p
* KLU: the same figures as Sparse 1.3, 19% faster (sf_cold, code 63); no .noise here
.option trtol=1 klu

* trim bits from the code
.param tb0 = {code - 2*floor(code/2)}
.param tb1 = {floor(code/2) - 2*floor(code/4)}
.param tb2 = {floor(code/4) - 2*floor(code/8)}
.param tb3 = {floor(code/8) - 2*floor(code/16)}
.param tb4 = {floor(code/16) - 2*floor(code/32)}
.param tb5 = {floor(code/32) - 2*floor(code/64)}

* pin driver: two minimum VDD inverters between the source and the pin
.subckt pin_driver in out vdd vss
XP1 mid in  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1 mid in  vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 out mid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2 out mid vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends pin_driver

* supplies and references; the drivers have their own supply
VDD   vdd   0 dc {vdd} ac 0
VDRV  vdrv  0 {vdd}
VREF  vref  0 0.6
IBIAS 0 ibias 100n

* EN and TRIM pins
VEN   ens   0 {vdd}
XDEN  ens   en    vdrv 0 pin_driver
VT5   ts5   0 {vdd*tb5}
XDT5  ts5   trim5 vdrv 0 pin_driver
VT4   ts4   0 {vdd*tb4}
XDT4  ts4   trim4 vdrv 0 pin_driver
VT3   ts3   0 {vdd*tb3}
XDT3  ts3   trim3 vdrv 0 pin_driver
VT2   ts2   0 {vdd*tb2}
XDT2  ts2   trim2 vdrv 0 pin_driver
VT1   ts1   0 {vdd*tb1}
XDT1  ts1   trim1 vdrv 0 pin_driver
VT0   ts0   0 {vdd*tb0}
XDT0  ts0   trim0 vdrv 0 pin_driver

* Loop under test, broken at fb by Middlebrook's double injection: V(fbo) = V(fbl) + vinj, and
* iinj into fbl (the ladder's side). The OTA's gate keeps loading the tap node.
XLDO  vdd 0 en vdd 0 vref fbo ibias rail rdy ready rdyv sylrosc_ldo
XLAD  rail 0 vdd trim5 trim4 trim3 trim2 trim1 trim0 fbl sylrosc_ladder
VINJ  fbo fbl dc 0 ac 0
IINJ  0   fbl dc 0 ac 0
ILOAD rail 0 {iload}
CLOAD rail 0 {cload}

* Transient copy: ring and level shifter on their own LDO and ladder, rail current through VLOAD.
* Its EN is switched off before the AC. With the ring powered, the operating point failed gmin and
* source stepping, and each of op and the two ac fell back to a transient operating point of
* about 200 s.
VENT   enst 0 {vdd}
XDENT  enst ent vdrv 0 pin_driver
XLDOT  vdd 0 ent vdd gatet vref fbt ibias2 railt rdyt readyt rdyvt sylrosc_ldo
IBIAS2 0 ibias2 100n
XLADT  railt 0 vdd trim5 trim4 trim3 trim2 trim1 trim0 fbt sylrosc_ladder
VLOAD  railt railr 0
XRINGT railr 0 rdyt yt sylrosc_ring
XLST   yt railr vdd 0 ent vdd readyt rdyvt clkt gatet sylrosc_ls
CCLKT  clkt 0 20f

* Rail settled at the start: a sink of the load's expected current (0.34 pF x rail x f,
* f ~ 4 MHz (rail/0.84 V)^2.6) until t = 0, as in the trim bench. rl is a rough rail for the
* code, for the sink and the ring's single-edge levels only.
.param rl = {0.774*pow(1.381, code/63)}
.param isk = {0.34e-12*rl*4e6*pow(rl/0.84, 2.6)}

* Stop: 2 us, then five periods at a quarter below the slowest corner's frequency at the code
* (ss_cold: 1.6 MHz at code 0, 4.4 MHz at code 63), so the load's four cycles always fit.
.param tstop = {2u + 5/(1.2e6*pow(2.75, code/63))}
.csparam tstop = {tstop}
ISINKT railt 0 PWL(0 {isk} 5n 0)
* Ready chain latched and READY high from the start (the operating point alone may leave the
* bistable chain clear, as in design review R68).
.ic v(xldot.n1)=0 v(rdyvt)={vdd} v(xldot.n1x)=0 v(xldot.n1b)={vdd} v(xldot.sn)={vdd} v(xldot.snb)=0
+ v(xldot.c1o)={vdd} v(xldot.cl)=0 v(xldot.c1b)={vdd} v(xldot.t2)=0 v(xldot.r1)={vdd}
+ v(xldot.t3)=0 v(xldot.w1)={vdd} v(xldot.r2)=0 v(readyt)={vdd} v(xldot.ou)={vdd} v(xldot.ol)={vdd}
+ v(xldot.oub)=0 v(xldot.olb)=0 v(xldot.inw)={vdd} v(rdyt)={rl}
.ic v(yt)={rl} v(xringt.n1)=0 v(xringt.n2)={rl} v(xringt.n3)=0 v(xringt.n4)={rl} v(xringt.n5)=0 v(xringt.n6)={rl} v(xringt.n7)=0 v(xringt.n8)={rl} v(xringt.n9)=0 v(xringt.n10)={rl} v(xringt.n11)=0 v(xringt.n12)={rl}

.control
set num_threads=1
save v(clkt) v(vdd) i(vload) v(railt)

* Load: mean rail current I of ring and level shifter over 4 whole CLK cycles from 2 us (the
* load step has settled), and C = I/(f.rail)
tran 1n $&tstop
let clkn = v(clkt)/v(vdd)
meas tran ta when clkn=0.5 rise=1 td=2u
meas tran tb when clkn=0.5 rise=5 td=2u
meas tran iavg avg i(vload) from=ta to=tb
meas tran vr avg v(railt) from=ta to=tb
let fring = 4/(tb - ta)
let cr = iavg/(fring*vr)
let load_ua = iavg*1e6
let load_pf = cr*1e12
let ring_mhz = fring/1e6
echo load_ua = $&load_ua
echo load_pf = $&load_pf
echo ring_mhz = $&ring_mhz

* operating point with the mean load; the offset is referred to fb
alterparam iload = $&iavg
alterparam cload = $&cr
reset
alter vent dc = 0
op
let code_bits = v(trim5)/v(vdd)*32 + v(trim4)/v(vdd)*16 + v(trim3)/v(vdd)*8 + v(trim2)/v(vdd)*4 + v(trim1)/v(vdd)*2 + v(trim0)/v(vdd)
let offset = (v(fbo) - v(vref))*1000
let beta_op = v(fbl)/v(rail)
echo loop_code = $&code_bits
echo loop_rail_v = $&v(rail)
echo loop_beta = $&beta_op
echo offset_mv = $&offset

* voltage, then current injection
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
ac dec 40 0.1 100meg
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 0.1 100meg

* T = (Tv.Ti - 1)/(Tv + Ti + 2), exact for any loading at the break
let tv = -ac1.v(fbl)/ac1.v(fbo)
let ti = (1 + i(vinj))/(-i(vinj))
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let gain_db = tdb[0]
let ph0 = tph[0]
meas ac ugf when tdb=0 fall=1
meas ac phu find tph at=ugf
let pm_deg = 180 + phu - ph0
let ugf_khz = ugf/1e3
echo pm_deg = $&pm_deg
echo ugf_khz = $&ugf_khz
echo gain_db = $&gain_db

* loop gain and phase for the datasheet's plot
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt tdb tph

* supply rejection at the same operating point: rail/VDD, worst from 1 kHz to 10 MHz
alter @iinj[acmag] = 0
alter @vdd[acmag] = 1
ac dec 20 1k 10meg
let rej = db(v(rail))
meas ac psrr_db max rej
echo psrr_db = $&psrr_db
.endc
.end
