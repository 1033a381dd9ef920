* sylrosc_stage: Schmitt-trigger stage of the ring
* NMOS-dominated (design review R9): the falling edge through the long-L NMOS stack takes most of
* the delay, rise share 0.42 in the extracted ring (tt, 0.908 V, 27 C). pfet_01v8_lvt current
* rises with temperature while nfet_01v8_lvt on a 0.8-1.0 V rail falls, so the two edges' drifts
* cancel (within 2% at 0 and 70 C at each process's 4 MHz rail, extracted).
* Every W is the 0.42 um bin minimum because gate area is the load, and the load sets the ring
* current. ad = as = W*0.29, pd = ps = 2*(W+0.29).
.subckt sylrosc_stage a y rail vss
* NMOS pull-down stack: L 2.2 sets the slow falling edge, 4.0 MHz at 0.908 V (tt, extracted)
XMN1 y  a nm  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN2 nm a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NMOS feedback: long L 3 because it feeds rail current into nm against XMN2 on every rising
* input. At 4 MHz L 1 drew 15% more current than L 2, and L 2 4% more than L 3 (both feedback
* devices, stacks retuned); L 4 saved nothing.
XMN3 rail y nm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=3.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* PMOS pull-up stack: short, sets the rise share
XMP1 y  a pm   rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.46 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2 pm a rail rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.46 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* PMOS feedback: long L 3 because it fights XMP2 through every slow falling input (L 1 drew 4%
* more current than L 2)
XMP3 vss y pm  rail sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sylrosc_stage
