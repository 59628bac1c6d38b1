export DESIGN_NAME = inuso_cal
export PLATFORM    = sky130hd

export VERILOG_FILES      = rtl/inuso_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = flow/inuso_cal.sdc

# CORNERS
# The modulator runs from 1.62 to 1.98 V over -40 to 85 C, and
# sky130_fd_sc_hd has no 1.62 or 1.98 V view. At 1.60 V the cold view is
# the slower one (temperature inversion), and at 1.95 V it is the faster one.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# Hold is repaired 0.1 ns beyond zero, since the flow's own RC is not the
# calibre min rules that the corner timing extracts with.
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# About 2400 um^2 of cells after repair: half of a 69 x 68 um core, on the
# site grid (0.46 x 2.72 um).
export DIE_AREA  = 0 0 80 80
export CORE_AREA = 5.52 5.44 74.52 73.44

# detailed router, fixed seed
export OR_SEED = 7
