* char_grid: the ring stage's currents and capacitances on a (vin, vout) grid
@PREAMBLE@
.option klu
@CELLS@
.control
@POINTS@
echo "DONE"
.endc
.end
