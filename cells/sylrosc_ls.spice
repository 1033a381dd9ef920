* sylrosc_ls: level shifter and CLK gate
* ad = as = W*0.29, pd = ps = 2*(W+0.29); no wire loads, since the block is drawn.
* Every VDD-domain PMOS that is off with VDD across it in some state is at least 1 um long: at
* 0.35 um one such device leaks up to 0.5 uA at fs, 70 C. XMBP and XMGP, off with EN low, are
* 2 um long (1.0 nA against 4.3 nA at 1 um, fs, 70 C, 1.98 V).
.subckt sylrosc_ls a rail vdd vss en pok ready rdyv clk gate
* Rail-domain inverter for ab. L 1, because at L 0.35 it leaked 0.21 uA from the rail at fs,
* 70 C, 1.98 V while a was high (design review R53).
XMIP ab a rail rail sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIN ab a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-down pair, short and wide because Vgs is only the rail
* (23.1 uA at VDD/2 at fs_cold on a 0.75 V rail)
XMN1 x a vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 x2 ab vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Headers limit the cross-coupled load to 4.1 uA at VDD/2 at fs_cold (the pull-down is 5.7x
* stronger).
* Their gates sit on vss, so the long L costs no switched gate charge.
XMH1 h1 vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH2 h2 vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* cross-coupled pair
XMP1 x x2 h1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2 x2 x h2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Hold x high while rdyv is low, that is while the ring is parked, which gives the same state.
* With no rail (a and ab both low) x would otherwise float. Once rdy releases the ring, x is
* left to the pull-down pair (design review R51).
XMCL x rdyv vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Buffer x once: x rises slowly through its header, so it carries this one inverter and nothing
* else (design review R52). xb = NOT x, xd = x.
XMBP xb x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBN xb x vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDP xd xb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDN xd xb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Gate latch, transparent while xd is high (CLK low): qb = NAND(en, ready, pok). pok has no path
* of its own, so its fall closes the gate at the next low phase as EN's does (design review
* R49). XMLC and XMKC are short, since each is in series with a device that is off whenever
* they have VDD across them.
XMLE lp en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLR lp ready vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLP lp pok vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLC qb xb lp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNC qb xd ln1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNE ln1 en ln2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNR ln2 ready ln3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNP ln3 pok vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* keeper, on while xd is low
XMKP kp gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKC qb xd kp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKB qb x2 kn1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKN kn1 gate vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate = NOT qb, high while the gate is open
XMGP gate qb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGN gate qb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output clk = NOR(xd, qb) into 20 fF
XMO1 o1 xd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMO2 clk qb o1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMO3 clk xd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMO4 clk qb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sylrosc_ls
