export DESIGN_NAME = thermo_decoder
export DESIGN_NICKNAME = thermo_decoder
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/thermo_decoder.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export OR_SEED = 1

# CORNERS
# Slow is ss at -40 C and 1.60 V, the nearest cell corner to the DAC's cold 1.62 V supply;
# fast is ff at 100 C and 1.95 V, the nearest to its hot 1.98 V supply.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# A fixed die two power straps wide, because a utilisation target would shrink the dozen
# cells below the pitch of the met4 and met5 straps.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.3
