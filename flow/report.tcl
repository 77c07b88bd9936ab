# =============================================================================
# report.tcl   Slacks and routing checks of mash_dsp, one corner
# =============================================================================

foreach name {FLOW_CORNER FLOW_LIB FLOW_ODB FLOW_SDC FLOW_SPEF} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts stderr "report: $name is not set"
    exit 1
  }
}
foreach name {FLOW_LIB FLOW_ODB FLOW_SDC FLOW_SPEF} {
  if {![file readable $::env($name)]} {
    puts stderr "report: cannot read $::env($name)"
    exit 1
  }
}

# -----------------------------------------------------------------------------
# Design at one corner
# -----------------------------------------------------------------------------
read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# -----------------------------------------------------------------------------
# Slacks
# -----------------------------------------------------------------------------
set corner $::env(FLOW_CORNER)
report_checks -path_delay max -format full_clock_expanded -digits 3 > $corner.setup.rpt
report_checks -path_delay min -format full_clock_expanded -digits 3 > $corner.hold.rpt

puts [format "%s setup_slack_ns %.3f" $corner [sta::time_sta_ui [sta::worst_slack_cmd max]]]
puts [format "%s hold_slack_ns %.3f" $corner [sta::time_sta_ui [sta::worst_slack_cmd min]]]

# -----------------------------------------------------------------------------
# Antennas and unrouted nets
# -----------------------------------------------------------------------------
set antenna_nets [check_antennas -report_file $corner.antenna.rpt]

set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} {
    continue
  }
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} {
    continue
  }
  if {[$net getWire] eq "NULL"} {
    puts stderr "report: net [$net getName] is not routed"
    incr unrouted
  }
}

puts "$corner antenna_nets $antenna_nets"
puts "$corner unrouted_nets $unrouted"
