# sylrosc trim logic constraints
current_design sylrosc_trim

# CLK is 4.00 MHz trimmed, but the search tries codes up to 7.67 MHz (code 63, ff_hot): 125 ns
# covers them.
create_clock -name clk -period 125 [get_ports clk]
create_clock -name refclk -period 30517.578 [get_ports refclk]
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks refclk]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# RST_N, EN and READY clear the flops at once, and each domain's synchroniser times their release.
set_input_delay -clock refclk 0 [get_ports {rst_n en ready}]
set_false_path -from [get_ports {rst_n en ready}]

# outputs: static codes and flags, read in the REFCLK domain
set_output_delay -clock refclk 1000 [get_ports {trim[*] done busy}]
set_load 0.02 [all_outputs]
