read_liberty $::env(CAL_LIBERTY)
read_verilog $::env(CAL_RESULTS)/6_final.v
link_design mdiv_cal

set ::clock_tree_built 1
read_sdc $::env(CAL_SDC_FILE)
read_spef $::env(CAL_RESULTS)/6_final.spef

puts "== parasitics"
report_parasitic_annotation -report_unannotated

puts "== constraints"
check_setup -verbose

puts "== derate"
write_sdc -no_timestamp sta_constraints.sdc
set constraints [open sta_constraints.sdc]
foreach line [split [read $constraints] "\n"] {
  if {[string match "set_timing_derate *" $line]} {
    puts $line
  }
}
close $constraints

puts "== setup"
report_checks -path_delay max -group_path_count 1 -digits 3

puts "== hold"
report_checks -path_delay min -group_path_count 1 -digits 3

puts "== end"
