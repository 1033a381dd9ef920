# sylrosc trim logic: slack, checks and idle current of the routed layout

# the routed design at the slow and fast corners, and the typical one for power
read_db $::env(FLOW_RESULTS)/6_final.odb
define_corners slow fast typical
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_liberty -corner typical $::env(TYPICAL_LIB)
read_sdc $::env(FLOW_SDC)

# Extract the routed wires with the platform's own rules and read them back as SPEF, as the flow's
# final report does. Without read_spef the timer uses the Liberty wire-load model.
source $::env(FLOW_HOME)/platforms/sky130hd/setRC.tcl
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_HOME)/platforms/sky130hd/rcx_patterns.rules
write_spef $::env(FLOW_SPEF)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

# capture a report as text
proc report_text {args} {
    sta::redirect_string_begin
    {*}$args
    return [sta::redirect_string_end]
}

# count of a check_setup warning, 0 when it printed none
proc warning_count {text} {
    if {[regexp {There (?:is|are) ([0-9]+) } $text -> n]} {
        return $n
    }
    if {[string trim $text] ne ""} {
        error "unparsed check_setup output: $text"
    }
    return 0
}

# print a report's lines, marked
proc show {tag text} {
    foreach line [split [string trim $text] "\n"] {
        if {$line ne ""} {
            puts "$tag: [string trim $line]"
        }
    }
}

# drivers without parasitics
set text [report_text report_parasitic_annotation]
show annotation $text
if {![regexp {Found ([0-9]+) unannotated drivers} $text -> unannotated]
    || ![regexp {Found ([0-9]+) partially unannotated drivers} $text -> partial]} {
    error "unparsed parasitic annotation report: $text"
}
puts "unannotated_drivers = [expr {$unannotated + $partial}]"
puts "port_count = [expr {[llength [all_inputs]] + [llength [all_outputs]]}]"

# Clocks found on ports. A create_clock on a missing port leaves a virtual clock, which times nothing.
set clocks 0
foreach clock [all_clocks] {
    set sources [get_property $clock sources]
    set period [format %.3f [get_property $clock period]]
    if {[llength $sources] == 0} {
        puts "clock: [get_name $clock] at $period ns, virtual (no port)"
        continue
    }
    puts "clock: [get_name $clock] on [join [get_full_name $sources]] at $period ns"
    incr clocks
}
puts "clocks = $clocks"

# register pins with no clock, and endpoints that nothing constrains
set text [report_text check_setup -verbose -no_clock]
show unclocked $text
puts "unclocked_pins = [warning_count $text]"
set text [report_text check_setup -verbose -unconstrained_endpoints]
show unconstrained $text
puts "unconstrained_endpoints = [warning_count $text]"

# slack, each check at its own corner
puts "setup_slack_ns = [format %.4f [sta::worst_slack -max -corner slow]]"
puts "hold_slack_ns = [format %.4f [sta::worst_slack -min -corner fast]]"
puts "setup_slack_fast_ns = [format %.4f [sta::worst_slack -max -corner fast]]"
puts "hold_slack_slow_ns = [format %.4f [sta::worst_slack -min -corner slow]]"
report_checks -path_delay max -corner slow -format full_clock_expanded -digits 3
report_checks -path_delay min -corner fast -format full_clock_expanded -digits 3

# the clock gates: CLK's enable timed against CLK, REFCLK's held still after DONE too
set gates [get_cells -hierarchical -filter "ref_name =~ sky130_fd_sc_hd__dlclkp*"]
if {[llength $gates] != 2} {
    error "expected two clock-gating cells, found [llength $gates]"
}
set gate [get_cells clk_gate.gate_cell]
set ref_gate [get_cells ref_gate.gate_cell]
if {[llength $gate] != 1 || [llength $ref_gate] != 1} {
    error "no clock-gating cell clk_gate.gate_cell or ref_gate.gate_cell"
}
set gate_name [get_full_name $gate]
set ref_gate_name [get_full_name $ref_gate]
set enable [get_pins $gate_name/GATE]
report_checks -path_delay min_max -corner slow -to $enable -format full_clock_expanded -digits 3
puts "gate_setup_slack_ns = [format %.4f [get_property $enable slack_max]]"
puts "gate_hold_slack_ns = [format %.4f [get_property $enable slack_min]]"

# electrical rules and antennas
puts "slew_violations = [sta::max_slew_violation_count]"
puts "cap_violations = [sta::max_capacitance_violation_count]"
puts "antenna_violations = [check_antennas]"

# Current after DONE at 1.80 V, 25 C: CLK at 4.00 MHz and REFCLK at 32.768 kHz, EN, READY and
# RST_N static, every register holding, and both clock gates' outputs still. The RTL bench checks
# the last two: no edge passes either gate after DONE, and the code and flags hold.
create_clock -name clk -period 250 [get_ports clk]
create_clock -name refclk -period 30517.578 [get_ports refclk]
set_propagated_clock [all_clocks]
set_power_activity -input -activity 0
set_power_activity -pins [get_pins $gate_name/GCLK] -activity 0 -duty 0
set_power_activity -pins [get_pins $ref_gate_name/GCLK] -activity 0 -duty 0
report_power -corner typical
report_power -corner typical -instances [get_cells -hierarchical *]
set power [lindex [sta::design_power [sta::find_scene typical]] 3]
puts "idle_power_uw = [format %.5f [expr {$power * 1e6}]]"
puts "idle_current_ua = [format %.5f [expr {$power / $::env(TYPICAL_VDD) * 1e6}]]"
puts "report complete"
