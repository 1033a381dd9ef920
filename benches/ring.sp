* ring: sylrosc_ring on its rail alone, frequency, rail current and switched capacitance
* The ring has no VDD: its only supply is the rail, {vrail} from the corner.
VRAIL rail 0 {vrail}
VLOAD raill 0 {vrail}
* run high through a gate-sized source resistance
VRUN runs 0 {vrail}
RRUN runs run 10k
XRING rail 0 run y sylrosc_ring
* next stage as the output's load, on its own source so that it is not counted
XLOAD y yl raill 0 sylrosc_stage

* single edge: alternating levels round the loop, y and n12 both low
.ic v(xring.n1)={vrail} v(xring.n2)=0 v(xring.n3)={vrail} v(xring.n4)=0 v(xring.n5)={vrail}
+ v(xring.n6)=0 v(xring.n7)={vrail} v(xring.n8)=0 v(xring.n9)={vrail} v(xring.n10)=0
+ v(xring.n11)={vrail} v(xring.n12)=0 v(y)=0

.control
tran 0.2n 12u 0 1n
let half = v(rail)[0] / 2
meas tran t3 when v(y)=$&half rise=3
meas tran t8 when v(y)=$&half rise=8
meas tran charge integ i(vrail) from=$&t3 to=$&t8
let f_mhz = 5 / (t8 - t3) / 1e6
let i_ua = -charge / (t8 - t3) * 1e6
let cap_pf = i_ua / (f_mhz * v(rail)[0])
echo "f_mhz = $&f_mhz"
echo "i_ua = $&i_ua"
echo "cap_pf = $&cap_pf"
.endc
.end
