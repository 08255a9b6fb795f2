# Sign-off timing of one corner

foreach name {FLOW_CORNER FLOW_LIB FLOW_RESULTS FLOW_SDC FLOW_REPORT} {
    if {![info exists ::env($name)]} {
        puts stderr "sta: $name is not set"
        exit 2
    }
}
set results $::env(FLOW_RESULTS)
foreach file [list $::env(FLOW_LIB) $results/6_final.v $results/6_final.spef $::env(FLOW_SDC)] {
    if {![file exists $file]} {
        puts stderr "sta: $file not found"
        exit 2
    }
}

# Load this corner alone
read_liberty $::env(FLOW_LIB)
read_verilog $results/6_final.v
link_design trim_ctrl
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# Derate cells and nets by 5 %
set_timing_derate -cell_delay -net_delay -early 0.95
set_timing_derate -cell_delay -net_delay -late 1.05

# Write the report
set report $::env(FLOW_REPORT)
set out [open $report w]
puts $out "corner $::env(FLOW_CORNER)"
puts $out "liberty $::env(FLOW_LIB)"
puts $out "derate cell and net, early 0.95, late 1.05"
puts $out "== setup =="
close $out
report_worst_slack -max -digits 4 >> $report
report_checks -path_delay max -group_path_count 3 -digits 3 -format full_clock_expanded >> $report
set out [open $report a]
puts $out "== hold =="
close $out
report_worst_slack -min -digits 4 >> $report
report_checks -path_delay min -group_path_count 3 -digits 3 -format full_clock_expanded >> $report
set out [open $report a]
puts $out "== unconstrained =="
close $out
check_setup -verbose -unconstrained_endpoints >> $report
puts "sta: $::env(FLOW_CORNER) written to $report"
