#!/usr/bin/env tclsh
# =============================================================================
# flow_test.tcl  known-answer tests of the flow report reader
# =============================================================================
#
# Usage: tclsh tests/flow_test.tcl (from the project root)
# Ends with the line "N passed, N failed".

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases $root/tests/cases

source $root/flow/flow_report.tcl

source $root/tests/report.tcl

# A figure equal to its known answer, sign included
proc expect_value {name command expected} {
    set status [catch {uplevel #0 $command} value]
    set ok [expr {$status == 0 && [string is double -strict $value] && abs($value - $expected) < 1e-9}]
    report $name $ok "expected $expected, got '$value' (status $status)"
}

# A reading that must fail and say why
proc expect_failure {name command words} {
    set status [catch {uplevel #0 $command} message]
    set ok [expr {$status != 0 && [string match -nocase "*$words*" $message]}]
    report $name $ok "expected a failure saying '$words', got status $status: $message"
}

# -----------------------------------------------------------------------------
# Routing violations
# -----------------------------------------------------------------------------
# Each file holds a count for every router iteration before the final one,
# and only the final one may be read.

expect_value   route_clean      {flow_report::route_violations $cases/flow_route_clean.json}      0
expect_value   route_twelve     {flow_report::route_violations $cases/flow_route_twelve.json}     12
expect_failure route_unfinished {flow_report::route_violations $cases/flow_route_unfinished.json} "no detailedroute__route__drc_errors"
expect_failure route_garbled    {flow_report::route_violations $cases/flow_route_garbled.json}    "garbled"
expect_failure route_missing    {flow_report::route_violations $cases/no_such_file.json}          "cannot read"

# -----------------------------------------------------------------------------
# Slack at each corner
# -----------------------------------------------------------------------------
# In the first file the slow corner is listed first and holds the worst
# setup slack, the fast corner the worst hold slack. The second file lists
# the fast corner first and swaps the roles.

expect_value   slack_setup_slow_first {flow_report::worst_slack $cases/flow_corners_slow_worse.rpt setup} -0.25
expect_value   slack_hold_slow_first  {flow_report::worst_slack $cases/flow_corners_slow_worse.rpt hold}  0.1718
expect_value   slack_setup_fast_first {flow_report::worst_slack $cases/flow_corners_fast_worse.rpt setup} 3.1
expect_value   slack_hold_fast_first  {flow_report::worst_slack $cases/flow_corners_fast_worse.rpt hold}  0.035
expect_failure slack_one_corner       {flow_report::worst_slack $cases/flow_corners_one_corner.rpt setup}    "fast corner"
expect_failure slack_garbled          {flow_report::worst_slack $cases/flow_corners_garbled.rpt setup}       "garbled"
expect_failure slack_unconstrained    {flow_report::worst_slack $cases/flow_corners_unconstrained.rpt setup} "no timed setup path"
expect_failure slack_missing          {flow_report::worst_slack $cases/no_such_file.rpt hold}                "cannot read"
expect_failure slack_kind             {flow_report::worst_slack $cases/flow_corners_slow_worse.rpt recovery} "unknown slack kind"

# -----------------------------------------------------------------------------
# Agreement with the flow's own figure
# -----------------------------------------------------------------------------

expect_value   agree_setup    {flow_report::slack $cases/flow_corners_slow_worse.rpt $cases/flow_metrics.json setup}       -0.25
expect_value   agree_hold     {flow_report::slack $cases/flow_corners_slow_worse.rpt $cases/flow_metrics.json hold}        0.1718
expect_failure disagree_setup {flow_report::slack $cases/flow_corners_slow_worse.rpt $cases/flow_metrics_other.json setup} "disagrees"
expect_failure agree_missing  {flow_report::slack $cases/flow_corners_slow_worse.rpt $cases/flow_route_clean.json setup}   "no finish__timing__setup__ws"

# -----------------------------------------------------------------------------
# Cell count
# -----------------------------------------------------------------------------

expect_value   cells_synth    {flow_report::cell_count $cases/flow_synth_stat.txt}        33
expect_failure cells_garbled  {flow_report::cell_count $cases/flow_corners_garbled.rpt}   "no cell count"

finish
