* char_ring: transient frequency of a 13-stage ring on an ideal rail, single-edge start, for
* checking the characterisation's prediction. Template filled by sylrosc/char.py (at-signed placeholders).
* The ring starts from a stated .ic with one edge (design review R4), runs @CYCLES@ cycles or more;
* the period is the mean of the rising crossings of rail/2 after the first @SKIP@.
@PREAMBLE@
Vrail rail 0 dc 1
@RING@
@IC@
.control
@POINTS@
echo "DONE"
.endc
.end
