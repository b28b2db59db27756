# montile logic on asap7

# Design and sources
export PLATFORM     = asap7
export DESIGN_NAME  = montile_logic
export VERILOG_FILES = $(sort $(wildcard $(MONTILE_ROOT)/rtl/*.sv))
export SDC_FILE     = $(MONTILE_ROOT)/flow/constraints.sdc

# Read SystemVerilog with the built-in slang front end
export SYNTH_HDL_FRONTEND = slang

# Use the low threshold voltage cells, as the analog blocks do
export ASAP7_USE_VT = LVT

# Map the logic for the fastest clock
# The flow takes the first period in the SDC otherwise, which is ref_clk's.
export ABC_CLOCK_PERIOD_IN_PS = 800

# Leave the adders to ABC's timing-driven mapping
# The platform's full-adder map builds ripple chains of FA and HA cells, whose
# modulator accumulators missed the fast corner's fb_clk by 13 ps before any
# wire. Without it the logic gains about 7 % in cells and meets that period.
export ADDER_MAP_FILE =

# Synthesise for the slow corner, then repair at both corners
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Keep margins in ps, the kit's time unit
export SETUP_SLACK_MARGIN = 10
export HOLD_SLACK_MARGIN  = 10

# Leave the fast corner's own setup repair room for routing (flow/fast_repair.tcl)
export FAST_SETUP_MARGIN  = 30

# Floorplan
export CORE_UTILIZATION  = 28
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.48

# Give the tools four threads
# Detailed routing is bound by CPU, and four threads leave half of an
# eight-thread CI machine to the benches that run beside the flow.
export NUM_CORES = 4
