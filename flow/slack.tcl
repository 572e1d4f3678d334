# routed design
set results $::env(FLOW_RESULTS)
set corners $::env(SLACK_CORNERS)

define_corners {*}[dict keys $corners]
dict for {corner liberty} $corners {
  read_liberty -corner $corner $liberty
}
read_db $results/6_final.odb
read_sdc $::env(SLACK_SDC)

# Each corner reads the parasitics itself: read once, they reached the
# second corner otherwise than a session of its own (0.01 ns of hold slack).
foreach corner [dict keys $corners] {
  read_spef -corner $corner $results/6_final.spef
}
set_propagated_clock [all_clocks]

# worst slacks
# A corner with no timed path would give an infinite slack; we print
# nothing for it, so that the caller fails.
foreach corner [dict keys $corners] {
  set setup [sta::worst_slack -max -scene $corner]
  set hold [sta::worst_slack -min -scene $corner]
  if {abs($setup) < 1e6 && abs($hold) < 1e6} {
    puts [format "slack %s %.3f %.3f" $corner $setup $hold]
  }
}
