define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
read_db $::env(TRIM_ODB)

proc read_parasitics {} {
  foreach corner {slow fast} { read_spef -corner $corner $::env(TRIM_SPEF) }
}

# the port budgets pick their reference register from the routed tree, and the loads the SDC sets
# take effect only once the SPEF is read again
read_parasitics
set ::clock_tree_built 1
read_sdc $::env(TRIM_SDC_FILE)
read_parasitics

# a port that the SDC misses would go untimed and leave the slack figures short
if {![check_setup -verbose -no_input_delay -no_output_delay -unconstrained_endpoints]} {
  error "ports or endpoints without constraints"
}

# slack at each corner
foreach corner {slow fast} {
  set scene [sta::find_scene $corner]
  foreach {check side} {setup max hold min} {
    set slack [sta::worst_slack_scene $scene $side]
    if {abs($slack) > 1e-6} { error "no constrained $check path at the $corner corner" }
    puts "trim_report ${check}_$corner [format %.4f [sta::time_sta_ui $slack]]"
  }
  report_checks -corner $corner -path_delay max -group_path_count 3
  report_checks -corner $corner -path_delay min -group_path_count 3
}
report_check_types -max_slew -max_capacitance -max_fanout -violators

# antennas
set antenna_nets [check_antennas -report_file $::env(TRIM_ANTENNA_REPORT)]
puts "trim_report antenna_nets $antenna_nets"

# size
set block [ord::get_db_block]
set cells 0
foreach inst [$block getInsts] {
  if {![[$inst getMaster] isFiller]} { incr cells }
}
puts "trim_report cells $cells"
set micron [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
puts "trim_report core_area_um2 [format %.2f [expr {double([$core dx]) * [$core dy] / $micron / $micron}]]"
set die [$block getDieArea]
puts "trim_report die_area_um2 [format %.2f [expr {double([$die dx]) * [$die dy] / $micron / $micron}]]"
