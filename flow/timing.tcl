# Routed nowdq_ctrl at one Liberty corner, with the project's SDC and the flow's extraction
set results $::env(NOWDQ_RESULTS)
set corner $::env(NOWDQ_CORNER)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set libraries [dict create \
  slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
  fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib]

read_liberty [dict get $libraries $corner]
read_db $results/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(NOWDQ_ROOT)/flow/nowdq_ctrl.sdc
read_spef $results/6_final.spef

# CHECKS
# Unclocked registers, unconstrained endpoints or loops would leave paths out of the slack.
sta::redirect_string_begin
check_setup -verbose -unconstrained_endpoints
set setup_report [sta::redirect_string_end]
puts $setup_report

# PATHS
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3

# FIGURES
set unconstrained 0
regexp {There (?:is|are) (\d+) unconstrained endpoints?} $setup_report -> unconstrained
puts "timing corner $corner"
puts "timing setup_slack_ns [format %.4f [worst_slack -max]]"
puts "timing hold_slack_ns [format %.4f [worst_slack -min]]"
puts "timing setup_tns_ns [format %.4f [total_negative_slack -max]]"
puts "timing hold_tns_ns [format %.4f [total_negative_slack -min]]"
puts "timing unconstrained_endpoints $unconstrained"
puts "timing setup_warnings [regexp -all -line {^Warning:} $setup_report]"

# AREA
# Standard cells without the fillers, and the core inside the power rings
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set cell_area 0.0
set cells 0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {[string match sg13g2_fill_* [$master getName]]} {
    continue
  }
  set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
  incr cells
}
set core [$block getCoreArea]
set core_area [expr {double([$core dx]) * [$core dy] / $micron / $micron}]
puts "timing cell_area_um2 [format %.1f $cell_area]"
puts "timing core_area_um2 [format %.1f $core_area]"
puts "timing cells $cells"
