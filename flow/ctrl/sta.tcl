# One corner a session, so that no clock latency mixes two corners.
read_liberty $::env(CTRL_LIB)
read_db $::env(CTRL_ODB)
read_sdc $::env(CTRL_SDC)
set_propagated_clock [all_clocks]

# parasitics
# The rules are nominal: the slow corner takes them 11% heavier, the fast one 11% lighter.
if { $::env(CTRL_CORNER) eq "slow" } {
  set rc 1.11
} elseif { $::env(CTRL_CORNER) eq "fast" } {
  set rc 0.89
} else {
  error "unknown corner $::env(CTRL_CORNER)"
}
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(CTRL_RULES)
# scales what is already extracted, so it comes after the extraction
adjust_rc -res_factor $rc -cc_factor $rc -gndc_factor $rc
write_spef $::env(CTRL_SPEF)
read_spef $::env(CTRL_SPEF)
report_parasitic_annotation -report_unannotated

report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# A design with no timed path reports a slack of about 1e30: that is no figure.
# The skip latch and the latch of the last decision open at the rising edge that launches
# their inputs, so those paths borrow time and report a setup slack of exactly zero. The
# borrowed time is checked on the paths on from the latches, and a borrow past the open phase
# would show as negative slack.
foreach {check kind} {setup max hold min} {
  set value [sta::time_sta_ui [sta::worst_slack_cmd $kind]]
  if { abs($value) > 1e6 } {
    error "no constrained $check path"
  }
  puts [format "ctrl_slack %s %.4f" $check $value]
}
