# DESIGN
PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME     = rt_sequencer
export DESIGN_NICKNAME = rt_sequencer
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/rt_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_ROOT)/flow/rt_sequencer.sdc

# CORNERS
# ss at -40 C is slower than ss at 100 C in this library (temperature inversion at 1.60 V), and ff at -40 C
# is faster than ff at 100 C. The kit has no view at the specification's 1.62 V and 1.98 V: 1.60 V is just
# below the range, and 1.95 V is the kit's highest.
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.60

# The enables leave their registers without port buffers. A buffer costs 0.2 to 0.4 ns of the 2 ns settle
# at the slow corner, and the load is only the 10 fF of rt_phases' gated drivers.
export DONT_BUFFER_PORTS = 1

# REPAIR
# A hold margin of 0.1 ns left 0.02 ns of removal slack once sign-off timing added its 5% derate.
export HOLD_SLACK_MARGIN  = 0.25
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100

# RUN
export OR_SEED   = 17
export NUM_CORES = 4
