* por: sylrosc_por's rising and falling thresholds at 0 and 70 C
* This deck sets its own temperatures ('option temp' before each sweep), over the header's; the
* stack current at 1.8 V (idd_0c_na, idd_70c_na) moves with temperature and shows that they took
* effect. VDD is swept past the corner's value, from 0 to 2.0 V and back.
* A second copy on its own supply falls from the corner's VDD to 1.0 V in 1 us: bo_us is the time
* from VDD crossing 1.2 V to pok falling, and bo_back_v the highest pok after that.

* IBIAS into a diode as the LDO's (2/2), the POR's only bias
VDD   vdd   0 0
IBIAS 0 ibias 100n
XB    ibias ibias 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpor  vdd 0 ibias pok sylrosc_por

* brown-out copy
VBO   vbo   0 pwl(0 {vdd} 5u {vdd} 6u 1.0 30u 1.0)
xbo   vbo 0 ibias pokbo sylrosc_por

.control
set num_threads=1
foreach t 0 70
  option temp=$t
  dc VDD 0 2.0 2m
  let r = v(pok) - v(vdd)/2
  let idd = -i(VDD)
  meas dc rise when r=0 rise=1 from=0.6
  meas dc iop find idd at=1.8
  let iopn = iop*1e9
  echo "rise_{$t}c = $&rise"
  echo "idd_{$t}c_na = $&iopn"
  set up = $&rise
  dc VDD 2.0 0 -2m
  let r = v(pok) - v(vdd)/2
  meas dc fall when r=0 fall=1
  let hyst = ($up - fall)*1000
  echo "fall_{$t}c = $&fall"
  echo "hyst_{$t}c_mv = $&hyst"

  tran 5n 30u 0 20n
  meas tran t12 when v(vbo)=1.2 fall=1
  meas tran tpok when v(pokbo)=0.5 fall=1
  let bo = (tpok - t12)*1e6
  let after = tpok + 50n
  meas tran back max v(pokbo) from=$&after to=30u
  echo "bo_{$t}c_us = $&bo"
  echo "bo_back_{$t}c_v = $&back"
  destroy all
end
.endc
.end
