* idle: the whole macro with EN low, VDD current less IBIAS

* pin driver: two minimum VDD inverters between the source and the pin
.subckt pin_driver in out vdd vss
XP1 mid in  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1 mid in  vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 out mid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2 out mid vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends pin_driver

* Supplies rise from a discharged macro in 1 us. The drivers have their own supply, so i(VDD) is
* the macro's current alone, and IBIAS comes from its own source.
VDD   vdd   0 pwl(0 0 1u {vdd})
VDRV  vdrv  0 pwl(0 0 1u {vdd})
VREF  vref  0 0.6
IBIAS 0 ibias 100n

* EN low; every trim bit set, so every select inverter's PMOS is off with VDD across it
VEN   ens   0 0
XDEN  ens   en    vdrv 0 pin_driver
XDT5  vdrv  trim5 vdrv 0 pin_driver
XDT4  vdrv  trim4 vdrv 0 pin_driver
XDT3  vdrv  trim3 vdrv 0 pin_driver
XDT2  vdrv  trim2 vdrv 0 pin_driver
XDT1  vdrv  trim1 vdrv 0 pin_driver
XDT0  vdrv  trim0 vdrv 0 pin_driver

* the top level is no listed cell: the deck includes it
.include $ROOT/cells/sylrosc.spice
XDUT  vdd 0 vref ibias en trim5 trim4 trim3 trim2 trim1 trim0 clk ready sylrosc
CCLK  clk 0 20f

.control
set num_threads=1
save i(vdd) v(clk) v(ready) v(xdut.rail) v(xdut.pok)

* Start every node at 0 V (uic): an operating point that fails becomes a transient of its own
* and can leave the latches anywhere.
tran 1n 12u 0 10n uic

* Take the mean over the last microsecond. The power-on reset settles slowly (fs, 70 C: 20 nA
* above its final current at 5 us, 4 nA at 10 us), and settle_na shows what is left.
meas tran ivdd avg i(vdd) from=11u to=12u
meas tran ivdd_early avg i(vdd) from=10u to=11u
meas tran clk_max max v(clk) from=2u to=12u
meas tran rail_max max v(xdut.rail) from=2u to=12u
meas tran ready_max max v(ready) from=2u to=12u
meas tran pok_end find v(xdut.pok) at=12u
let en_low_na = -ivdd*1e9
let settle_na = (ivdd_early - ivdd)*1e9
let clk_v = clk_max
let rail_v = rail_max
let ready_v = ready_max
let pok_v = pok_end
echo en_low_na = $&en_low_na
echo settle_na = $&settle_na
echo clk_v = $&clk_v
echo rail_v = $&rail_v
echo ready_v = $&ready_v
echo pok_v = $&pok_v
.endc
.end
