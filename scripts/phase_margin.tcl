#!/usr/bin/env tclsh
# =============================================================================
# phase_margin.tcl  loop gain and phase margin from double injection
# =============================================================================
#
# Usage: tclsh scripts/phase_margin.tcl DATA
# DATA is what benches/loop.sp writes with wrdata: frequency, Tv (real,
# imaginary), frequency, Ti (real, imaginary), one frequency a line. Writes
# pm_deg, unity_khz and dc_gain_db. Exits non-zero on a missing or garbled
# file, or a loop that never crosses unity gain.

proc fail {message} {
    puts stderr "phase_margin: $message"
    exit 1
}

# Middlebrook's combination of the voltage and current loop gains
proc loop_gain {tv_re tv_im ti_re ti_im} {
    set num_re [expr {$tv_re * $ti_re - $tv_im * $ti_im - 1.0}]
    set num_im [expr {$tv_re * $ti_im + $tv_im * $ti_re}]
    set den_re [expr {$tv_re + $ti_re + 2.0}]
    set den_im [expr {$tv_im + $ti_im}]
    set den    [expr {$den_re * $den_re + $den_im * $den_im}]
    if {$den == 0.0} {fail "Tv + Ti + 2 is zero"}
    return [list [expr {($num_re * $den_re + $num_im * $den_im) / $den}] \
                 [expr {($num_im * $den_re - $num_re * $den_im) / $den}]]
}

# -----------------------------------------------------------------------------
# Read the sweep
# -----------------------------------------------------------------------------

if {$argc != 1} {fail "usage: phase_margin.tcl DATA"}
set path [lindex $argv 0]
if {![file readable $path]} {fail "cannot read $path"}

set file [open $path]
set rows {}
foreach line [split [read $file] "\n"] {
    if {[string trim $line] eq ""} continue
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] != 6} {fail "garbled line: $line"}
    foreach word $words {
        if {![string is double -strict $word]} {fail "garbled line: $line"}
    }
    lassign $words freq tv_re tv_im freq_again ti_re ti_im
    if {$freq <= 0 || abs($freq - $freq_again) > 1e-6 * $freq} {fail "frequencies disagree: $line"}
    lappend rows [list $freq {*}[loop_gain $tv_re $tv_im $ti_re $ti_im]]
}
close $file
if {[llength $rows] < 2} {fail "fewer than two frequencies in $path"}

# -----------------------------------------------------------------------------
# Magnitude, unwrapped phase, unity crossing
# -----------------------------------------------------------------------------

set pi [expr {acos(-1.0)}]
set previous ""
set unwrapped 0.0
set crossing ""
foreach row $rows {
    lassign $row freq re im
    set magnitude [expr {hypot($re, $im)}]
    set phase [expr {atan2($im, $re) * 180.0 / $pi}]
    if {$previous eq ""} {
        if {$magnitude <= 1.0} {fail "loop gain is [format %.3g $magnitude] at $freq Hz, below unity from the start"}
        if {$re <= 0.0} {fail "loop gain is not positive at $freq Hz, so the feedback is not negative"}
        set unwrapped $phase
        set dc_gain $magnitude
    } else {
        lassign $previous last_freq last_magnitude last_phase last_unwrapped
        set step [expr {$phase - $last_phase}]
        set step [expr {$step - 360.0 * round($step / 360.0)}]
        set unwrapped [expr {$last_unwrapped + $step}]
        if {$last_magnitude > 1.0 && $magnitude <= 1.0} {
            set share [expr {log($last_magnitude) / log($last_magnitude / $magnitude)}]
            set crossing [expr {exp(log($last_freq) + $share * log($freq / $last_freq))}]
            set crossing_phase [expr {$last_unwrapped + $share * ($unwrapped - $last_unwrapped)}]
            break
        }
    }
    set previous [list $freq $magnitude $phase $unwrapped]
}
if {$crossing eq ""} {fail "the loop gain never falls below unity"}

puts [format "pm_deg = %.4g" [expr {180.0 + $crossing_phase}]]
puts [format "unity_khz = %.4g" [expr {$crossing / 1e3}]]
puts [format "dc_gain_db = %.4g" [expr {20.0 * log10($dc_gain)}]]
