# ORFS design of the channel's logic; flow/run.sh sets HARK_ROOT and LOGIC_BUILD
export DESIGN_NAME = logic_top
export DESIGN_NICKNAME = hark_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(HARK_ROOT)/flow/logic_top.sv \
                       $(HARK_ROOT)/rtl/control.sv \
                       $(HARK_ROOT)/rtl/seq.sv \
                       $(HARK_ROOT)/rtl/phasectl.sv \
                       $(LOGIC_BUILD)/phasegen.v
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(HARK_ROOT)/flow/logic.sdc

# slow and fast Liberty of the kit, both repaired
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# phasegen's cells and nets are dont_touch from the floorplan on. Port buffers would sit between
# its drivers and the phase pins, and timing-driven placement stopped where its buffering met a
# dont_touch pin (RSZ-3006), so both are off.
export PRE_FLOORPLAN_TCL = $(HARK_ROOT)/flow/pre_floorplan.tcl
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0

# the pair clocks exist only once the tree is built, so timing is repaired after it
export SKIP_CTS_REPAIR_TIMING = 1
export PRE_CTS_TCL = $(HARK_ROOT)/flow/pre_cts.tcl
export POST_CTS_TCL = $(HARK_ROOT)/flow/post_cts.tcl
export LOGIC_SDC = $(SDC_FILE)

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.5
