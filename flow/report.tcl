# logic route and timing check

foreach name {HOYPIX_RESULTS HOYPIX_SDC SLOW_LIB FAST_LIB RCX_RULES} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "$name is not set"
  }
}
set results $::env(HOYPIX_RESULTS)

# Load the routed design at both corners
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $results/6_final.odb

# Count the router's violations afresh on the final design
drt::check_drc -output_file $results/6_final_drc.rpt
set category [[ord::get_db_block] findMarkerCategory DRC]
if {$category eq "NULL"} {
  error "the DRC check left no marker category"
}
set violations [$category getMarkerCount]

# Extract the wires
read_sdc $::env(HOYPIX_SDC)
set_propagated_clock [all_clocks]
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $results/6_final_report.spef

# The SPEF writer escapes the brackets in the names of the clock buffers, which
# are named after the bus bit of their port, and the reader then finds none of them.
# Unescape the brackets before reading it back, so the clock nets keep their wires.
set file [open $results/6_final_report.spef]
set text [string map [list "\\\[" "\[" "\\\]" "\]"] [read $file]]
close $file
set file [open $results/6_final_bare.spef w]
puts -nonewline $file $text
close $file
read_spef $results/6_final_bare.spef
report_parasitic_annotation -report_unannotated

# Report the worst paths
report_checks -path_delay max -corner slow -group_path_count 2 -format full_clock_expanded
report_checks -path_delay min -corner fast -group_path_count 2 -format full_clock_expanded
report_check_types -max_slew -max_capacitance -violators

# Take the worst of setup and hold at both corners
set worst ""
foreach corner {slow fast} {
  foreach {check limit} {setup max hold min} {
    set slack [sta::worst_slack -$limit -corner $corner]
    puts [format "%s %s slack %.3f ns" $corner $check $slack]
    if {$worst eq "" || $slack < $worst} {
      set worst $slack
    }
  }
}

puts "route_violations = $violations"
puts [format "worst_slack_ns = %.3f" $worst]
