# OpenROAD flow settings of the test sequencer

SEQ_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = bias_seq
export DESIGN_NICKNAME = bias_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(SEQ_ROOT)/rtl/bias_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SEQ_ROOT)/flow/constraint.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair hold to 0.2 ns, so that the 5% derate of the final timing leaves margin.
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.1

# Keep the clkdlybuf4s delay buffers out. The flow picked clkdlybuf4s15_1 as
# port buffer, and Magic's full DRC flagged licon.8a inside that cell's own
# layout. Its sister cells were not checked and go out with it.
export DONT_USE_CELLS = sky130_fd_sc_hd__clkdlybuf4s15_1 sky130_fd_sc_hd__clkdlybuf4s15_2 \
    sky130_fd_sc_hd__clkdlybuf4s18_1 sky130_fd_sc_hd__clkdlybuf4s18_2 \
    sky130_fd_sc_hd__clkdlybuf4s25_1 sky130_fd_sc_hd__clkdlybuf4s25_2 \
    sky130_fd_sc_hd__clkdlybuf4s50_1 sky130_fd_sc_hd__clkdlybuf4s50_2

# floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.5

export OR_SEED = 7
export NUM_CORES = 2
