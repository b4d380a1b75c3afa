export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(ALTCOR_ROOT)/rtl/sequencer.sv
export SDC_FILE = $(ALTCOR_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
# About twenty cells. The core is sized for the power grid rather than the cells, because the stock
# grid needs room for at least one met4 and one met5 strap.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 10 10 50 50

# CORNERS
# Every repair step sees both corners. ss at 100 C and 1.60 V is slower, and ff at -40 C and 1.95 V
# faster, than any point of the range -20 C to 85 C and 1.71 V to 1.89 V.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold is repaired on estimated parasitics, so it keeps 100 ps for the extracted ones.
export HOLD_SLACK_MARGIN = 0.1
