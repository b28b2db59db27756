# Setup repair at the fast corner
#
# Runs between the clock tree and global routing, inside the flow's make
# environment. The flow's own session holds both corners but only one fb_clk
# period, the slow corner's, so this session loads the fast corner alone and
# repairs setup against the fast corner's own fb_clk period.

source $::env(SCRIPTS_DIR)/util.tcl
source_env_var_if_exists PLATFORM_TCL

# Load the fast corner and the placed tree
foreach library $::env(FAST_LIB_FILES) {
  read_liberty $library
}
read_db $::env(RESULTS_DIR)/4_cts.odb

# Read the constraints with the fast corner's fb_clk period
set ::timing_corner fast
read_sdc $::env(MONTILE_ROOT)/flow/constraints.sdc
source $::env(PLATFORM_DIR)/setRC.tcl
set_propagated_clock [all_clocks]
set_dont_use $::env(DONT_USE_CELLS)

# Estimate the wires from the placement
estimate_parasitics -placement
puts "fast repair: before the repair"
report_worst_slack -max -digits 2

# Repair setup with room for routing
# Global and detailed routing lengthen the wires after this step, and the
# flow's later repairs see only the slow corner's period, so the fast corner
# gets a margin of its own here.
repair_timing -setup -setup_margin $::env(FAST_SETUP_MARGIN) -verbose

# Legalise what the repair moved
set_placement_padding -global \
  -left $::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT) \
  -right $::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT)
detailed_placement
check_placement -verbose
estimate_parasitics -placement
puts "fast repair: after the repair"
report_worst_slack -max -digits 2
report_worst_slack -min -digits 2

# Replace the tree's result
write_db $::env(RESULTS_DIR)/4_cts.odb
