* loop: the LDO's loop gain at one trim code (sylrosc_ldo + sylrosc_ladder), for .ac.
* Run by the sign-off tool: it prepends the header (models, .temp, .param vdd) and the cells, and
* gives `.param code=0` or `.param code=63`. Prints pm_deg, ugf_khz and gain_db.
* Load: the ring's mean current I and capacitance C, from a transient of the real blocks at the same
* code in this deck (LDO, ladder, ring, level shifter; the ring from a single-edge state): I = mean
* rail current into the ring over 4 whole CLK cycles from 2 us (the rail's load step
* has settled; 4 cycles fit in 6.5 us down to 1.1 MHz, below code 0 at any corner), f on CLK, C = I/(f.rail). They replace the
* placeholders iring and cring (alterparam) before the .ac of the second LDO and ladder, which
* carry the current source I in parallel with C. Printed also: ring_ua, ring_pf, ring_mhz.
* Loop broken at fb, between the ladder's output (fbl, the driving side) and the OTA's fb gate
* (fbo), by Middlebrook's double injection: a series voltage (Tv = -v(fbl)/v(fbo)) and a shunt
* current into fbl (Ti = i into the ladder / i into the OTA); T = (Tv.Ti - 1)/(Tv + Ti + 2), exact
* for any loading at the break, so the OTA's gate keeps loading the tap node.
.param iring=1.2u cring=5p
.option trtol=1
* trim bits from the code: bit j = floor(code/2^j) mod 2, in VDD logic
.param tb0 = {code - 2*floor(code/2)}
.param tb1 = {floor(code/2) - 2*floor(code/4)}
.param tb2 = {floor(code/4) - 2*floor(code/8)}
.param tb3 = {floor(code/8) - 2*floor(code/16)}
.param tb4 = {floor(code/16) - 2*floor(code/32)}
.param tb5 = {floor(code/32) - 2*floor(code/64)}

VDD   vdd   0 {vdd}
VREF  vref  0 0.6
* IBIAS: 100 nA pushed into the ibias pin
IBIAS 0 ibias 100n
VEN   en    0 {vdd}
VT5 trim5 0 {vdd*tb5}
VT4 trim4 0 {vdd*tb4}
VT3 trim3 0 {vdd*tb3}
VT2 trim2 0 {vdd*tb2}
VT1 trim1 0 {vdd*tb1}
VT0 trim0 0 {vdd*tb0}

XLDO vdd 0 en vref fbo ibias rail rdy ready sylrosc_ldo
XLAD rail 0 vdd trim5 trim4 trim3 trim2 trim1 trim0 fbl sylrosc_ladder
* the break: V(fbo) = V(fbl) + vinj; iinj pushes current into fbl
VINJ  fbo fbl dc 0 ac 0
IINJ  0   fbl dc 0 ac 0
* the ring's stand-in load
ILOAD rail 0 {iring}
CLOAD rail 0 {cring}

* the transient copy: the real ring on its own LDO and ladder, rail current through VRING
XLDOT vdd 0 en vref fbt ibias2 railt rdyt readyt sylrosc_ldo
IBIAS2 0 ibias2 100n
XLADT railt 0 vdd trim5 trim4 trim3 trim2 trim1 trim0 fbt sylrosc_ladder
VRING railt railr 0
* the rail starts settled for a running ring: a sink of the ring's expected current (switched
* capacitance 0.45 pF x rail x f, f ~ 4 MHz (rail/0.9 V)^2.5) until t = 0, as in the trim bench
.param isk = {0.45e-12*rl*4e6*pow(rl/0.9, 2.5)}
ISINKT railt 0 PWL(0 {isk} 5n 0)
XRINGT railr 0 rdyt yt sylrosc_ring
XLST yt railt vdd 0 en readyt clkt sylrosc_ls
CCLKT clkt 0 20f
* single-edge start: alternating levels round the loop (y high, n1 low, ...), one conflict;
* rl is a rough rail for the code (the operating point finds the real one)
.param rl = {0.75*pow(1.4667, code/63)}
.ic v(yt)={rl} v(xringt.n1)=0 v(xringt.n2)={rl} v(xringt.n3)=0 v(xringt.n4)={rl} v(xringt.n5)=0 v(xringt.n6)={rl} v(xringt.n7)=0 v(xringt.n8)={rl} v(xringt.n9)=0 v(xringt.n10)={rl} v(xringt.n11)=0 v(xringt.n12)={rl}

.control
set num_threads=1
save v(clkt) v(vdd) i(vring) v(railt)
tran 1n 6.5u
let clkn = v(clkt)/v(vdd)
meas tran ta when clkn=0.5 rise=1 td=2u
meas tran tb when clkn=0.5 rise=5 td=2u
meas tran iavg avg i(vring) from=ta to=tb
meas tran vr avg v(railt) from=ta to=tb
let fring = 4/(tb - ta)
let cr = iavg/(fring*vr)
let ring_ua = iavg*1e6
let ring_pf = cr*1e12
let ring_mhz = fring/1e6
echo ring_ua = $&ring_ua
echo ring_pf = $&ring_pf
echo ring_mhz = $&ring_mhz
alterparam iring = $&iavg
alterparam cring = $&cr
reset
op
let code_bits = v(trim5)/v(vdd)*32 + v(trim4)/v(vdd)*16 + v(trim3)/v(vdd)*8 + v(trim2)/v(vdd)*4 + v(trim1)/v(vdd)*2 + v(trim0)/v(vdd)
echo loop_code = $&code_bits
echo loop_rail_v = $&v(rail)
let beta_op = v(fbl)/v(rail)
echo loop_beta = $&beta_op
* voltage injection
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
ac dec 40 0.1 100meg
* current injection
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 0.1 100meg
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
.endc
.end
