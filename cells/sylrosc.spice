* sylrosc: trimmed 4.00 MHz clock macro
.subckt sylrosc vdd vss vref ibias en trim5 trim4 trim3 trim2 trim1 trim0 clk ready
xpor vdd vss ibias pok sylrosc_por
xldo vdd vss en pok gate vref fb ibias rail rdy ready rdyv sylrosc_ldo
xladder rail vss vdd trim5 trim4 trim3 trim2 trim1 trim0 fb sylrosc_ladder
xring rail vss rdy y sylrosc_ring
xls y rail vdd vss en pok ready rdyv clk gate sylrosc_ls
.ends sylrosc
