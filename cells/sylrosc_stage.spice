* sylrosc_stage: 6-transistor Schmitt-trigger inverter, one stage of the 13-stage ring.
* Ports: a = input, y = output, rail = ring supply (trim range 0.75-1.10 V), vss.
* NMOS-dominated (design review R9): the falling edge through the long-L NMOS stack sets most
* of the 9.6 ns delay, the short-L PMOS stack (W/L 5x the NMOS stack's) the rest, rise share
* 0.36 at tt, 0.892 V, 27 C.  pfet_01v8_lvt current rises with temperature at every rail in
* range; nfet_01v8_lvt is past its zero-TC point (~0.75 V) on a 0.8-1.0 V rail, so its current
* falls with temperature: the two edges' drifts cancel at this share (0.3 leaves -5% at 70 C).
* All W at the 0.42 um bin minimum: gate area is the load, and the load sets the ring current.
* ad = as = W*0.29, pd = ps = 2*(W+0.29).
.subckt sylrosc_stage a y rail vss
* NMOS pull-down stack: L 2.5 sets the slow falling edge (4.0 MHz at 0.892 V, tt); min W keeps
* the gate load (the ring current) low
XMN1 y  a nm  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN2 nm a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NMOS feedback (y high lifts nm, raises the upper threshold): L 1 keeps hysteresis but limits the
* rail-to-vss current it draws against XMN2 while a rises (L 0.35: +17% charge per cycle)
XMN3 rail y nm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* PMOS pull-up stack: short L 0.5 gives the fast rising edge, rise share ~0.37 (L 0.35: 0.25-0.29,
* -3.6 to -4.6% at 70 C); still oscillates at sf (slowest PMOS), 0.75 V, 0 C (1.20 MHz)
XMP1 y  a pm   rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2 pm a rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* PMOS feedback (y low pulls pm down, lowers the lower threshold): long L 2 because it fights
* XMP2 through the whole slow falling input edge; at L 0.35 it cost +43% charge per cycle
XMP3 vss y pm  rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sylrosc_stage
