* sylrosc_ls: level shifter from the ring's rail to VDD, gated by EN and ready
* ad = as = W*0.29, pd = ps = 2*(W+0.29); no wire loads, since the block is drawn.
.subckt sylrosc_ls a rail vdd vss en ready clk
* rail-domain inverter for ab, minimum: it drives one gate
XMIP ab a rail rail sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIN ab a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-down pair, short and wide because Vgs is only the rail
* (23.1 uA at VDD/2 at fs_cold on a 0.75 V rail)
XMN1 x a vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 x2 ab vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Headers limit the cross-coupled load to 4.4 uA at VDD/2 at fs_cold (the pull-down is 5.3x
* stronger). Their gates sit on vss, so the long L costs no switched gate charge.
XMH1 h1 vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH2 h2 vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* cross-coupled pair, minimum for a small load on x and x2
XMP1 x x2 h1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2 x2 x h2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clamp: x2 low while enb is high, the state that the parked ring (a low) gives too
XMCL x2 enb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* enb = NAND(en, ready): no CLK edge before the ring runs
XMEP enb en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRP enb ready vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEN enb en ens vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRN ens ready vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Output clk = NOR(x, enb) into 20 fF. Its PMOS are minimum because x rises slowly through
* the header, and a wider pull-up only adds crowbar current (1.5 ns edges at tt).
XMO1 o1 x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMO2 clk enb o1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMO3 clk x vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMO4 clk enb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sylrosc_ls
