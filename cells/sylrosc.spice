* sylrosc: trimmed 4.00 MHz clock macro (the level above the leaf blocks).
* VDD/VSS    : 1.62-1.98 V supply          VREF  : 0.60 V reference (ideal, bench)
* IBIAS      : 100 nA pushed in by the bench (counted in supply current)
* EN         : VDD logic; low = off, rail at VSS, ring clamped, CLK low
* TRIM5..0   : VDD logic; 0 = lowest rail (slowest), 63 = highest rail (fastest)
* CLK        : VDD-level clock, 4.00 MHz at the trimmed code
* Inner nets kept by name for the benches: rail (ring supply), fb (selected tap), rdy (ring release),
* y (ring output).
.subckt sylrosc vdd vss vref ibias en trim5 trim4 trim3 trim2 trim1 trim0 clk
xldo vdd vss en vref fb ibias rail rdy ready sylrosc_ldo
xladder rail vss vdd trim5 trim4 trim3 trim2 trim1 trim0 fb sylrosc_ladder
xring rail vss rdy y sylrosc_ring
xls y rail vdd vss en ready clk sylrosc_ls
.ends sylrosc
