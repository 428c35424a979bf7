#!/usr/bin/env tclsh
# =============================================================================
# box_tc.tcl  box-method temperature coefficient from tc bench points
# =============================================================================
#
# Usage: tclsh scripts/box_tc.tcl LOG
# Reads the lines "tc_point TEMP VREF" that benches/tc.sp prints and writes
# "tc_ppm = N". Exits non-zero on a missing, garbled or insane record.

set lowest_temp  -40.0
set highest_temp  85.0
set least_points  7
set sane_low      0.70
set sane_high     0.80

proc fail {message} {
    puts stderr "box_tc: $message"
    exit 1
}

# -----------------------------------------------------------------------------
# Read points
# -----------------------------------------------------------------------------

if {$argc != 1} {fail "usage: box_tc.tcl LOG"}
set path [lindex $argv 0]
if {![file readable $path]} {fail "cannot read $path"}

set file [open $path]
set temps {}
set volts {}
foreach line [split [read $file] "\n"] {
    if {![regexp {^\s*tc_point\s} $line]} continue
    if {![regexp {^\s*tc_point\s+(\S+)\s+(\S+)\s*$} $line -> temp vref]
        || ![string is double -strict $temp] || ![string is double -strict $vref]} {
        fail "garbled line: $line"
    }
    if {$vref < $sane_low || $vref > $sane_high} {
        fail "VREF of $vref V at $temp C is outside $sane_low to $sane_high V, so the reference did not start there"
    }
    lappend temps $temp
    lappend volts $vref
}
close $file

# -----------------------------------------------------------------------------
# Coverage of the range
# -----------------------------------------------------------------------------

if {[llength $temps] < $least_points} {
    fail "[llength $temps] points, at least $least_points are needed"
}
set coldest [tcl::mathfunc::min {*}$temps]
set hottest [tcl::mathfunc::max {*}$temps]
if {$coldest > $lowest_temp + 0.01 || $hottest < $highest_temp - 0.01} {
    fail "points span $coldest to $hottest C, not $lowest_temp to $highest_temp C"
}

# -----------------------------------------------------------------------------
# Box method
# -----------------------------------------------------------------------------

set mean [expr {[tcl::mathop::+ {*}$volts] / [llength $volts]}]
set span [expr {[tcl::mathfunc::max {*}$volts] - [tcl::mathfunc::min {*}$volts]}]
set ppm  [expr {1e6 * $span / ($mean * ($hottest - $coldest))}]

puts [format "tc_ppm = %.4g" $ppm]
puts [format "tc_span_mv = %.4g" [expr {1e3 * $span}]]
