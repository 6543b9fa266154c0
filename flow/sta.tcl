# Sign-off timing of the routed wrapper at one corner: OpenSTA in openroad on the final ODB,
# this corner's Liberty alone, parasitics extracted by OpenRCX with the platform's rules, the
# committed SDC (5% derate early and late on cells and nets), clocks propagated.
# Environment: FLOW_CORNER (a name), FLOW_LIB (its Liberty), FLOW_ODB, FLOW_SDC, FLOW_RCX,
# FLOW_OUT (a folder for the SPEF and reports).
# Prints: setup_slack_ns, hold_slack_ns and the counts of max slew, capacitance and fanout
# violations, as "name = number"; exits non-zero if check_setup finds anything (unclocked or
# unconstrained) or a figure can't be had.

foreach v {FLOW_CORNER FLOW_LIB FLOW_ODB FLOW_SDC FLOW_RCX FLOW_OUT} {
  if {![info exists ::env($v)] || $::env($v) eq ""} { puts stderr "sta.tcl: $v is not set"; exit 1 }
}
foreach f [list $::env(FLOW_LIB) $::env(FLOW_ODB) $::env(FLOW_SDC) $::env(FLOW_RCX)] {
  if {![file readable $f]} { puts stderr "sta.tcl: cannot read $f"; exit 1 }
}
set corner $::env(FLOW_CORNER)
set out $::env(FLOW_OUT)

read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX)
write_spef $out/6_final_$corner.spef
read_spef $out/6_final_$corner.spef

# the derate again, whatever the SDC holds
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3 > $out/setup_$corner.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3 > $out/hold_$corner.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $out/drv_$corner.rpt
check_setup -verbose > $out/check_setup_$corner.rpt
# an unclocked register, an unconstrained endpoint, a port without a delay or a loop: no figure
if {[file size $out/check_setup_$corner.rpt] > 0} {
  puts stderr "sta.tcl: check_setup at $corner is not clean:"
  puts stderr [read [open $out/check_setup_$corner.rpt]]
  exit 1
}

set setup [sta::time_sta_ui [sta::worst_slack_cmd max]]
set hold  [sta::time_sta_ui [sta::worst_slack_cmd min]]
foreach {name value} [list setup $setup hold $hold] {
  if {![string is double -strict $value] || abs($value) > 1e6} {
    puts stderr "sta.tcl: no $name slack at $corner (no constrained path?): $value"
    exit 1
  }
}
puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f" $hold]
puts "max_slew_violations = [sta::max_slew_violation_count]"
puts "max_cap_violations = [sta::max_capacitance_violation_count]"
puts "max_fanout_violations = [sta::max_fanout_violation_count]"
exit 0
