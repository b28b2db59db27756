# Routed timing at one corner
#
# Reads the routed layout with one corner's Liberty and the flow's extracted
# parasitics, then reports the worst slacks over every clock.

# Corner and files
set corner $::env(FLOW_CORNER)
set results $::env(FLOW_RESULTS)

# Load one corner only
foreach library $::env(FLOW_LIBERTY) {
  read_liberty $library
}
read_db $results/6_final.odb

# Read the constraints with this corner's fb_clk period
set ::timing_corner $corner
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# Report the period in use
puts "checks at $corner"
puts [format "fb_clk period %.2f ps" [get_property [get_clocks fb_clk] period]]

# Check what is left unconstrained
check_setup -verbose

# Report the worst paths
report_checks -path_delay max -group_path_count 2 -fields {slew cap fanout} -digits 2
report_checks -path_delay min -group_path_count 2 -fields {slew cap fanout} -digits 2

# Report the worst slacks in ps
report_worst_slack -max -digits 2
report_worst_slack -min -digits 2

# Sum the standard cells' area, fillers, decaps and taps aside
set area 0.0
foreach instance [[ord::get_db_block] getInsts] {
  set master [$instance getMaster]
  set name [$master getName]
  if { [$master isFiller] || [regexp {^(FILLER|DECAP|TAPCELL)} $name] } {
    continue
  }
  set area [expr { $area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]] }]
}
puts [format "cell area %.2f um2" $area]
