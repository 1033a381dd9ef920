* ls: sylrosc_ls gating CLK while EN falls at eight phases, driven by ring stages on {vrail}

.param tper=250n tready=1u tstop=1.99u

* A tight truncation limit with 1 ns steps gives edge times within 1% of a fixed 0.1 ns step,
* in a sixth of the run time.
.option trtol=1

* supplies, one source a group so each current is read alone
VDDLS vdd  0 {vdd}
VRLS  rail 0 {vrail}
VDDB  vddb 0 {vdd}
VRD   raild 0 {vrail}

* input: 4 MHz on the rail through two ring stages, a loaded by a third as in the ring
VIN in 0 pulse(0 {vrail} 0 5n 5n {tper/2-5n} {tper})
XS1 in n1 raild 0 sylrosc_stage
XS2 n1 a  raild 0 sylrosc_stage
XS3 a  nl raild 0 sylrosc_stage

* en and ready through two VDD inverters each; the input toggles before ready on purpose
.subckt bench_buf in out vdd vss
XP1 m in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1 m in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 out m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2 out m vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bench_buf
VEN  enp 0 pwl(0 0 50n 0 52n {vdd})
VRDY rdp 0 pwl(0 0 {tready} 0 {tready+2n} {vdd})
XBE enp en    vddb 0 bench_buf
XBR rdp ready vddb 0 bench_buf

* device under test, rdyv high since the ring runs from the start
XDUT a rail vdd 0 en vdd ready vdd clk gate sylrosc_ls
CCLK clk 0 20f

* Eight copies drop EN at eighths of a period from tstop. Each copy's input follows the source
* until its gate has closed, then stops high, as the ring does when the LDO turns off: the hardest
* state to leave CLK in. Two ring stages drive a, as in the ring, so its edges are real.
.subckt bench_stop in vrail vdd vddb ready clk gate tdrop=0
VENS enp 0 pwl(0 0 50n 0 52n {vdd} {tdrop} {vdd} {tdrop+2n} 0)
XBES enp en vddb 0 bench_buf
BIN ai 0 V = v(in) + ({vrail} - v(in))*(1 - min(max(v(en), v(gate))/{vdd}, 1))
XS1 ai ab vrail 0 sylrosc_stage
XS2 ab a  vrail 0 sylrosc_stage
XS3 a  al vrail 0 sylrosc_stage
XLS a vrail vdd 0 en vdd ready vdd clk gate sylrosc_ls
CCLK clk 0 20f
.ends bench_stop
XST0 in raild vddb vddb ready clk0 gate0 bench_stop tdrop={tstop}
XST1 in raild vddb vddb ready clk1 gate1 bench_stop tdrop={tstop+tper/8}
XST2 in raild vddb vddb ready clk2 gate2 bench_stop tdrop={tstop+2*tper/8}
XST3 in raild vddb vddb ready clk3 gate3 bench_stop tdrop={tstop+3*tper/8}
XST4 in raild vddb vddb ready clk4 gate4 bench_stop tdrop={tstop+4*tper/8}
XST5 in raild vddb vddb ready clk5 gate5 bench_stop tdrop={tstop+5*tper/8}
XST6 in raild vddb vddb ready clk6 gate6 bench_stop tdrop={tstop+6*tper/8}
XST7 in raild vddb vddb ready clk7 gate7 bench_stop tdrop={tstop+7*tper/8}

* static copy for the pull-down against load ratio: x at VDD/2, x2 held low (XMP1 fully on)
VDDS vdds  0 {vdd}
VRS  rails 0 {vrail}
VAS  as    0 {vrail}
XDC as rails vdds 0 vdds vdds vdds vdds clks gates sylrosc_ls
VFX  xdc.x  0 {vdd/2}
VFX2 xdc.x2 0 0

.control
set num_threads=1
save v(a) v(clk) v(ready) v(vdd) v(rail) i(vddls) i(vrls) i(vfx)
save v(clk0) v(clk1) v(clk2) v(clk3) v(clk4) v(clk5) v(clk6) v(clk7)

* ratio: pull-down minus load with a high, load alone with a low
op
alter vas dc=0
op
let ihigh = op1.vfx#branch
let ilow = op2.vfx#branch
let load_ua = ilow*1e6
let pull_ua = (ilow - ihigh)*1e6
let ratio = pull_ua/load_ua
echo pull_ua = $&pull_ua
echo load_ua = $&load_ua
echo ratio = $&ratio

tran 0.1n 3.6u 0 1n
let vh = v(vdd)[0]/2
let vrh = v(rail)[0]/2
let v10 = 0.2*vh
let v90 = 1.8*vh

* no CLK edge before ready
meas tran trdy when v(ready)=$&vh rise=1
meas tran pre max v(clk) from=0 to=$&trdy
echo clk_before_ready_v = $&pre

* input period, then 8 cycles from two periods after ready
meas tran pa1 when v(a)=$&vrh rise=1 td=$&trdy
meas tran pa2 when v(a)=$&vrh rise=2 td=$&trdy
let tper = pa2 - pa1
let t = trdy + 2*tper
let k = 0
let dsum = 0
let dmin = 1
let dmax = 0
let drise = 0
let dfall = 0
let t0 = 0
while k < 8
  meas tran tr when v(clk)=$&vh rise=1 td=$&t
  meas tran tf when v(clk)=$&vh fall=1 td=$&tr
  meas tran tn when v(clk)=$&vh rise=1 td=$&tf
  let tra = tr - tper/2
  let tfa = tf - tper/2
  meas tran ar when v(a)=$&vrh rise=1 td=$&tra
  meas tran af when v(a)=$&vrh fall=1 td=$&tfa
  let d = (tf - tr)/(tn - tr)
  let dsum = dsum + d
  if d lt dmin
    let dmin = d
  end
  if d gt dmax
    let dmax = d
  end
  let drise = drise + (tr - ar)/8
  let dfall = dfall + (tf - af)/8
  if k eq 0
    let t0 = tr
  end
  let t = tf
  let k = k + 1
end
let t = tn
meas tran c10 when v(clk)=$&v10 rise=1 td=$&t0
meas tran c90 when v(clk)=$&v90 rise=1 td=$&c10
meas tran d90 when v(clk)=$&v90 fall=1 td=$&t0
meas tran d10 when v(clk)=$&v10 fall=1 td=$&d90
let rise_ns = (c90 - c10)*1e9
let fall_ns = (d10 - d90)*1e9
meas tran ivdd avg i(vddls) from=$&t0 to=$&t
meas tran irail avg i(vrls) from=$&t0 to=$&t
let duty_pct = 100*dsum/8
let duty_min_pct = 100*dmin
let duty_max_pct = 100*dmax
let f_mhz = 8/(t - t0)/1e6
let delay_rise_ns = drise*1e9
let delay_fall_ns = dfall*1e9
let delay_ns = delay_rise_ns
if delay_fall_ns gt delay_rise_ns
  let delay_ns = delay_fall_ns
end
let i_vdd_ua = -ivdd*1e6
let i_rail_ua = -irail*1e6
let i_ua = i_vdd_ua + i_rail_ua
echo duty_pct = $&duty_pct
echo duty_min_pct = $&duty_min_pct
echo duty_max_pct = $&duty_max_pct
echo f_mhz = $&f_mhz
echo delay_rise_ns = $&delay_rise_ns
echo delay_fall_ns = $&delay_fall_ns
echo delay_ns = $&delay_ns
echo rise_ns = $&rise_ns
echo fall_ns = $&fall_ns
echo i_vdd_ua = $&i_vdd_ua
echo i_rail_ua = $&i_rail_ua
echo i_ua = $&i_ua

* Find each copy's shortest CLK phase from a period before its EN drop (tstop as in .param). The
* edge measure fails once CLK stays low, which ends the search.
let tstop = 1.99u
let ratio_min = 10
let end_max = 0
foreach k 0 1 2 3 4 5 6 7
  let last = tstop + $k*tper/8 - tper
  let prev = 0
  let n = 0
  while n < 8
    let edge = 0
    meas tran edge when v(clk$k)=$&vh cross=1 td=$&last
    if edge le last
      break
    end
    if prev gt 0
      let r = (edge - prev)/(tper/2)
      if r lt ratio_min
        let ratio_min = r
      end
    end
    let prev = edge
    let last = edge + 10p
    let n = n + 1
  end
  let vend = v(clk$k)[length(time) - 1]
  if vend gt end_max
    let end_max = vend
  end
end
let min_phase_ratio = ratio_min
let clk_end_v = end_max
echo min_phase_ratio = $&min_phase_ratio
echo clk_end_v = $&clk_end_v
.endc
.end
