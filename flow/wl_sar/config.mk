export DESIGN_NAME = wl_sar
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(dir $(DESIGN_CONFIG))/../../rtl/wl_sar.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(abspath $(dir $(DESIGN_CONFIG))/constraint.sdc)

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# repair at both ends of the kit, not at its typical corner alone
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.5
