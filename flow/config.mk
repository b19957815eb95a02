# Encoder on the stock flow

export DESIGN_NAME = encoder
export DESIGN_NICKNAME = encoder
export PLATFORM = sky130hd

export VERILOG_FILES = $(ARDIVO_ROOT)/rtl/synchroniser.sv \
	$(ARDIVO_ROOT)/rtl/dither_lfsr.sv \
	$(ARDIVO_ROOT)/rtl/switching_block.sv \
	$(ARDIVO_ROOT)/rtl/encoder.sv
export SDC_FILE = $(ARDIVO_ROOT)/flow/encoder.sdc

# Repair and time both extremes of the supply and temperature range
# At 1.60 V the cells are slower cold than hot, so the slow corner is taken
# at -40 C. The fastest library the kit has is at 1.95 V, 30 mV below the top
# of the supply range.
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55
