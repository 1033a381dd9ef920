# sylrosc trim logic on sky130hd

export DESIGN_NAME = sylrosc_trim
export PLATFORM    = sky130hd

export VERILOG_FILES = $(SYLROSC_ROOT)/rtl/sylrosc_trim.sv $(SYLROSC_ROOT)/rtl/sylrosc_sync.sv \
                      $(SYLROSC_ROOT)/rtl/sylrosc_clock_gate.sv
export SDC_FILE      = $(SYLROSC_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Slow Liberty at 1.60 V and 100 C covers the supply's 1.62 V at 70 C. The kit's fastest is
# 1.95 V at -40 C, 30 mV short of the supply's 1.98 V, which the 5% derate in the SDC covers.
SYLROSC_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SYLROSC_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SYLROSC_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.6
