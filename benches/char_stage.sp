* char_stage: AC characterisation of one ring stage (DUT) loaded by a second, as in the ring.
* Template filled by sylrosc/char.py; placeholders are at-signed names. See the sylrosc architecture, section "The
* characterisation", and design review R1/R2.
* Copy A: G and Co.  DUT output pinned at DC through a 1 GH inductor (open at 1 kHz); the input is
*         either nulled (static curve: the B source drives it from the pin current through another
*         1 GH inductor until the pin carries no current) or pinned (phase points: KNULL = 0);
*         1 F holds the input at AC ground; 1 A AC injected into the output; the load stage attached.
* Copy B: gm and Cin.  Same DC point, no load; 1 V AC on the input through 1 mF; the output shorted
*         at AC by 1 mF through a sense source.
* Copy C: copy A without the load: Co(A) - Co(C) checks the load's input capacitance (R1).
* Copy D: the static current table I(vin, vout) (char.py, method qs).
@PREAMBLE@
.param lbig=@LBIG@
Vrail rail 0 dc 1

* ---- copy A
Vsa sa 0 dc 0.5
Bna na 0 V = v(sa) - @KNULL@*i(Vpsa)
Lna na aa {lbig}
Cha aa ha 1m
Vha ha 0 dc 0 ac 0
Vpa pa 0 dc 0.5
Vpsa pa pa2 0
Lpa pa2 ya {lbig}
Iia 0 ya dc 0 ac 1
XA aa ya rail 0 @DUT@
XLA ya ya2 rail 0 @DUT@
@LOADPIN@

* ---- copy B
Vsb sb 0 dc 0.5
Bnb nb 0 V = v(sb) - @KNULL@*i(Vpsb)
Lnb nb ab {lbig}
Cdb ab db 1m
Vdb db 0 dc 0 ac 1
Vpb pb 0 dc 0.5
Vpsb pb pb2 0
Lpb pb2 yb {lbig}
Vshb yb yc 0
Cshb yc 0 1m
XB ab yb rail 0 @DUT@

* ---- copy C
Vsc sc 0 dc 0.5
Bnc nc 0 V = v(sc) - @KNULL@*i(Vpsc)
Lnc nc ac_ {lbig}
Chc ac_ hc 1m
Vhc hc 0 dc 0 ac 0
Vpc pc 0 dc 0.5
Vpsc pc pc2 0
Lpc pc2 yc_ {lbig}
Iic 0 yc_ dc 0 ac 1
XC ac_ yc_ rail 0 @DUT@

* ---- copy D: the stage's static output current I(vin, vout), both pinned by plain sources, for
*      the quasi-static ring model (a nested .dc gives the whole table at one rail in one analysis)
Vid ad 0 dc 0
Vod yd 0 dc 0
XD ad yd rail 0 @DUT@

.control
let w = 2*pi*@FAC@
let ccorr = 1/(w*w*@LBIG@)
@POINTS@
echo "DONE"
.endc
.end
