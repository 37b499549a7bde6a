# LOAD
read_db $::env(RESULTS_DIR)/6_final.odb
define_corners slow fast power
foreach corner {slow fast power} {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}
read_spef $::env(RESULTS_DIR)/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(NP_CTRL_SDC)

set figures [open $::env(REPORTS_DIR)/np_figures.txt w]

# ROUTING CHECK
set drc_file $::env(REPORTS_DIR)/np_final_drc.rpt
file delete $drc_file
drt::check_drc -output_file $drc_file
set violations 0
set stream [open $drc_file]
foreach line [split [read $stream] \n] {
  if {[string match "violation type:*" $line]} { incr violations }
}
close $stream
puts $figures "violations = $violations"

# SLACK
foreach corner {slow fast} {
  set setup [sta::worst_slack -scene $corner -max]
  set hold [sta::worst_slack -scene $corner -min]
  if {max(abs($setup), abs($hold)) > 1e6} { error "$corner corner has unconstrained checks" }
  report_checks -scenes $corner -path_delay min_max -format full_clock \
    > $::env(REPORTS_DIR)/np_checks_$corner.rpt
  puts $figures [format "slack_%s_ns = %.3f" $corner [expr {min($setup, $hold)}]]
}

# POWER
report_power -scene power > $::env(REPORTS_DIR)/np_power.rpt
lassign [sta::design_power [sta::find_scene power]] internal switching leakage
set volts 1.8
puts $figures [format "leakage_ua = %.4f" [expr {$leakage / $volts * 1e6}]]
puts $figures [format "switching_ua = %.3f" [expr {($internal + $switching) / $volts * 1e6}]]

# SIZE
set block [ord::get_db_block]
set cells 0
foreach instance [$block getInsts] {
  if {[[$instance getMaster] getType] ni {CORE_SPACER CORE_WELLTAP}} { incr cells }
}
set die [$block getDieArea]
set core [$block getCoreArea]
set um [$block getDbUnitsPerMicron]
puts $figures [format "layout: %d cells, die %.1f x %.1f um, core %.1f x %.1f um" $cells \
  [expr {[$die dx] / double($um)}] [expr {[$die dy] / double($um)}] \
  [expr {[$core dx] / double($um)}] [expr {[$core dy] / double($um)}]]
close $figures
