#!/usr/bin/env tclsh
# =============================================================================
# rail_distance_test.tcl  known-answer tests of the power-down node levels
# =============================================================================
#
# Usage: tclsh tests/rail_distance_test.tcl (from the project root)
# Ends with the line "N passed, N failed".

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases $root/tests/cases

source $root/tests/report.tcl

# Exit status, standard output and standard error of one run
proc run_script {case {supply vdd} {prefix xdut.}} {
    global root cases
    set errors [file tempfile error_path]
    close $errors
    set status [catch {exec tclsh $root/scripts/rail_distance.tcl $cases/$case $supply $prefix 2> $error_path} output]
    set errors [open $error_path]
    set message [read $errors]
    close $errors
    file delete $error_path
    if {$status} {regsub {\n?child process exited abnormally$} $output "" output}
    return [list $status $output $message]
}

# The figure, and the node and its voltage on the line after it
proc expect_distance {name case millivolts node volts args} {
    lassign [run_script $case {*}$args] status output message
    set ok [expr {$status == 0 && $message eq ""
        && [regexp {(?n)^float_mv = (\S+)$} $output -> value] && [near $value $millivolts 0.01]
        && [regexp {(?n)^[^=\n]* (\S+) at (\S+) V,} $output -> worst level]
        && $worst eq $node && [near $level $volts 1e-6]}]
    report $name $ok "expected $millivolts mV at $node ($volts V), got exit $status: $output $message"
}

# A run that must fail on standard error, with no figure
proc expect_failure {name case words args} {
    lassign [run_script $case {*}$args] status output message
    set ok [expr {$status != 0 && [string match -nocase "*$words*" $message] && ![string match "*=*" $output]}]
    report $name $ok "expected a failure saying '$words', got exit $status: $output $message"
}

# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------
# A node at 0.30 V on 1.8 V is 300 mV from VSS and one at 1.75 V is 50 mV
# from VDD, so a factor of 2 or the wrong rail moves either by far more
# than the tolerance. The supply case runs at 1.2 V, where 0.9 V is 300 mV
# from VDD and 900 mV on an assumed 1.8 V.

expect_distance distance_low       rail_distance_known.raw       300 xdut.xsplit.xstart.nd1  0.30
expect_distance distance_high      rail_distance_high.raw         50 xdut.xsplit.xstart.g1   1.75
expect_distance distance_supply    rail_distance_supply.raw      300 xdut.xsplit.xstart.nd1  0.90
expect_distance distance_named     rail_distance_known.raw       300 xdut.xsplit.xstart.nd1  0.30 supply

# -----------------------------------------------------------------------------
# Worst node
# -----------------------------------------------------------------------------
# 180 mV below VDD against 100 mV above VSS, in both orders

expect_distance worst_first        rail_distance_worst_first.raw 180 xdut.xsplit.xstart.g3   1.62
expect_distance worst_last         rail_distance_worst_last.raw  180 xdut.xsplit.xstart.g3   1.62

# -----------------------------------------------------------------------------
# Which values count
# -----------------------------------------------------------------------------
# Currents of 0.9 A and nodes at 0.9 V outside the prefix would each read
# 900 mV. A node beyond a rail counts by its magnitude, so -80 mV is worse
# than 30 mV above VSS. A transient is read at its last point.

expect_distance ignore_currents    rail_distance_currents.raw     40 xdut.xsplit.xstart.g2   1.76
expect_distance ignore_outside     rail_distance_outside.raw      20 xdut.xsplit.xstart.mvo_3 0.02
expect_distance extracted_names    rail_distance_extracted.raw   600 {xdut.xsplit.xcore.a_123_45#} 0.60
expect_distance beyond_rail        rail_distance_beyond.raw       80 xdut.xsplit.xstart.mvo_1 -0.08
expect_distance last_point         rail_distance_points.raw       20 xdut.xsplit.xstart.mvo_1 0.02
expect_distance other_prefix       rail_distance_outside.raw     900 xdutb.xsplit.vo         0.90 vdd xdutb.

# -----------------------------------------------------------------------------
# Inputs that must fail
# -----------------------------------------------------------------------------

expect_failure  missing_file       no_such_file.raw               "cannot read"
expect_failure  empty_file         rail_distance_empty.raw        "is empty"
expect_failure  garbled_value      rail_distance_garbled.raw      "not a finite number"
expect_failure  not_a_number       rail_distance_nan.raw          "not a finite number"
expect_failure  truncated          rail_distance_truncated.raw    "garbled"
expect_failure  binary             rail_distance_binary.raw       "binary"
expect_failure  complex            rail_distance_complex.raw      "only real"
expect_failure  two_plots          rail_distance_two_plots.raw    "more than one plot"
expect_failure  no_supply          rail_distance_no_supply.raw    "no voltage of the supply node vdd"
expect_failure  dead_supply        rail_distance_dead_supply.raw  "no rail"
expect_failure  no_prefix          rail_distance_no_prefix.raw    "no node voltage under xdut."
expect_failure  wrong_supply       rail_distance_known.raw        "no voltage of the supply node vcc" vcc
expect_failure  not_a_rawfile      ../measure_test.tcl            "garbled"

finish
