# Sign-off figures of the routed calibration logic

# Load the routed design at the slow and the fast corner
define_corners slow fast
foreach library $::env(SLOW_LIB_FILES) { read_liberty -corner slow $library }
foreach library $::env(FAST_LIB_FILES) { read_liberty -corner fast $library }
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# Read the flow's final OpenRCX extraction for both corners
read_spef $::env(RESULTS_DIR)/6_final.spef

# Count drivers of a net that the extraction missed
# Outputs that drive nothing (a half adder's unused sum, the tree's dummy loads) are listed too and skipped.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
set block [ord::get_db_block]
set unannotated 0
foreach line [split $annotation "\n"] {
  set pin [string trim $line]
  if { $pin eq "" || [string match "Found *" $pin] } {
    continue
  }
  set terminal [$block findITerm $pin]
  if { $terminal eq "NULL" } {
    set terminal [$block findBTerm $pin]
  }
  if { $terminal eq "NULL" } {
    error "the extraction report names an unknown pin $pin"
  }
  set net [$terminal getNet]
  if { $net ne "NULL" && [llength [$net getITerms]] + [llength [$net getBTerms]] > 1 } {
    puts "unannotated driver $pin"
    incr unannotated
  }
}
puts "calflow unannotated_drivers $unannotated"

# Write the worst paths for the log
set reports $::env(REPORTS_DIR)
foreach corner {slow fast} {
  report_checks -path_delay max -scenes $corner -group_path_count 5 -digits 4 > $reports/7_calflow_setup_$corner.rpt
  report_checks -path_delay min -scenes $corner -group_path_count 5 -digits 4 > $reports/7_calflow_hold_$corner.rpt
}

# Count the lines of check_setup, which lists unconstrained and unclocked points
sta::redirect_string_begin
check_setup -verbose
set setup_report [string trim [sta::redirect_string_end]]
if { $setup_report ne "" } {
  puts $setup_report
}
puts "calflow check_setup_lines [llength [split $setup_report "\n"]]"

# Print the worst slack of each corner in ns
foreach corner {slow fast} {
  puts [format "calflow setup_slack %s %.4f" $corner [sta::worst_slack -max -corner $corner]]
  puts [format "calflow hold_slack %s %.4f" $corner [sta::worst_slack -min -corner $corner]]
}

# Count the final routing markers that the detailed router left in the database
set category [$block findMarkerCategory DRC]
if { $category eq "NULL" } {
  error "the routed database holds no DRC markers of the detailed router"
}
puts "calflow drc_markers [$category getMarkerCount]"

# Check antennas on the routed nets
check_antennas -report_file $reports/7_calflow_antennas.rpt
puts "calflow antenna_violations [ant::antenna_violation_count]"

# Count cells and die area
set cells 0
foreach instance [$block getInsts] {
  if { [[$instance getMaster] getType] eq "CORE" } {
    incr cells
  }
}
set die [$block getDieArea]
set micron [$block getDbUnitsPerMicron]
puts "calflow cells $cells"
puts [format "calflow die_area_um2 %.1f" [expr { double([$die dx]) * [$die dy] / $micron / $micron }]]
