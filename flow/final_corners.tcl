# After the final report (POST_FINAL_REPORT_TCL), on its parasitics (OpenRCX's SPEF):
# - the worst setup and hold slack at each corner as metrics of their own (finish__timing__setup__ws and
#   finish__timing__hold__ws are the worst over the corners only);
# - reports/6_corners.rpt: each corner's worst endpoints, and its worst setup path in full;
# - reports/6_setup_failing.rpt: the setup endpoints that fail at each corner, grouped by register
#   (bus bits together), for whoever pipelines the RTL.
set corner_report $::env(REPORTS_DIR)/6_corners.rpt
set failing_report $::env(REPORTS_DIR)/6_setup_failing.rpt
set out [open $corner_report w]
set failing [open $failing_report w]
foreach corner $::env(CORNERS) {
  set setup [worst_slack -corner $corner -max]
  set hold [worst_slack -corner $corner -min]
  # the stage prefix (finish__) is added by the metrics writer
  utl::metric_float "timing__setup__ws__corner:$corner" $setup
  utl::metric_float "timing__hold__ws__corner:$corner" $hold
  puts $out "corner $corner: worst setup slack $setup ns, worst hold slack $hold ns"

  set groups [dict create]
  foreach path_end [find_timing_paths -path_delay max -corner $corner -slack_max 0 \
                      -group_path_count 100000 -endpoint_path_count 1] {
    set pin [get_full_name [get_property $path_end endpoint]]
    set slack [get_property $path_end slack]
    regexp {^([^\[\$/]+)} $pin -> register
    if { [dict exists $groups $register] } {
      lassign [dict get $groups $register] count worst
      dict set groups $register [list [expr { $count + 1 }] [expr { min($worst, $slack) }]]
    } else {
      dict set groups $register [list 1 $slack]
    }
  }
  dict for {register entry} $groups {
    lassign $entry count worst
    puts $failing "$corner $register $count [format %.3f $worst]"
  }
}
close $failing
close $out
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    report_checks -corner $corner -path_delay $delay -group_path_count 10 -format end \
      >> $corner_report
  }
  report_checks -corner $corner -path_delay max -fields {fanout cap slew} >> $corner_report
}
