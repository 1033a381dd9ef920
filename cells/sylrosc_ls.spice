* sylrosc_ls: level shifter from the ring's rail (0.75-1.10 V) to VDD (1.62-1.98 V), with EN clamp.
* a    : ring output, rail domain          rail : ring rail (LDO output)
* vdd  : 1.8 V supply                      vss  : ground
* en   : VDD logic, low forces clk low     clk  : VDD-level clock into 20 fF
* Worst case is fs_cold (slow NMOS gated from a 0.75 V rail against fast PMOS at 1.98 V): the
* pull-down pair must overcome the cross-coupled PMOS, so the PMOS are long and narrow and the
* NMOS short and wide. x2 follows a; clk = en AND x2 = NOR(x, enb).
.subckt sylrosc_ls a rail vdd vss en ready clk
* rail-domain inverter for the complement ab; minimum devices, it only drives one NMOS gate
XMIP ab a rail rail sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIN ab a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-down pair, gates in the rail domain: 6x the PMOS strength at fs_cold, Vgs only 0.75 V
XMN1 x a vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 x2 ab vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cross-coupled loads: long L keeps their current (and the contention) small against the NMOS
XMP1 x x2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2 x2 x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* EN clamp: with EN low the rail is 0 and both pull-downs are off; this NMOS sets the latch (x2 low)
XMCL x2 enb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* VDD inverter for enb; minimum size, static
* enb = NAND(en, ready): CLK stays low until the ring runs
XMEP enb en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRP enb ready vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEN enb en ens vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRN ens ready vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output NOR(x, enb) = en AND x2: series PMOS 2x wide to give ~2 ns edges into 20 fF
XMO1 o1 x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO2 clk enb o1 vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO3 clk x vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMO4 clk enb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sylrosc_ls
