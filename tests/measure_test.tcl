#!/usr/bin/env tclsh
# =============================================================================
# measure_test.tcl  known-answer tests of the measurement scripts
# =============================================================================
#
# Usage: tclsh tests/measure_test.tcl (from the project root)
# Ends with the line "N passed, N failed". A case listed in
# tests/known_misses is printed as a miss and does not set the exit code.

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases $root/tests/cases

set passed 0
set failed 0
set misses {}
if {[file exists $root/tests/known_misses]} {
    set file [open $root/tests/known_misses]
    foreach line [split [read $file] "\n"] {
        if {[regexp {^\s*(\w+)} $line -> name]} {lappend misses $name}
    }
    close $file
}
set hard_failures 0

proc run_script {script arguments} {
    global root
    set status [catch {exec tclsh $root/scripts/$script {*}$arguments 2>@1} output]
    return [list $status $output]
}

proc figure {output name} {
    if {[regexp "(?n)^$name = (\\S+)\$" $output -> value]} {return $value}
    return ""
}

proc report {name ok detail} {
    global passed failed misses hard_failures
    if {$ok} {
        incr passed
        puts "pass  $name"
    } else {
        incr failed
        if {$name in $misses} {
            puts "miss  $name  $detail (listed in tests/known_misses)"
        } else {
            incr hard_failures
            puts "FAIL  $name  $detail"
        }
    }
}

# A figure within a relative tolerance of its known answer
proc expect_value {name script input figure_name expected tolerance} {
    lassign [run_script $script $input] status output
    set value [figure $output $figure_name]
    set ok [expr {$status == 0 && $value ne "" && abs($value - $expected) <= $tolerance}]
    report $name $ok "expected $figure_name near $expected, got '$value' (exit $status): $output"
}

# A run that must fail and say why
proc expect_failure {name script input words} {
    lassign [run_script $script $input] status output
    set ok [expr {$status != 0 && [string match -nocase "*$words*" $output]}]
    report $name $ok "expected a failure saying '$words', got exit $status: $output"
}

# -----------------------------------------------------------------------------
# box_tc.tcl
# -----------------------------------------------------------------------------
# Rising and falling: 7.5 uV/C over 125 C on about 0.75 V is 10.0 ppm/C. The
# falling file lists the temperatures in the other order, so the extremes are
# found in both orders. The bow is 0.75 - 0.2 uV/C2 (T - 22.5)^2, whose span is
# 0.78 mV about a mean of 0.749688 V, or 8.3235 ppm/C.

expect_value   tc_rising      box_tc.tcl $cases/tc_rising.log  tc_ppm 10.0004 0.01
expect_value   tc_falling     box_tc.tcl $cases/tc_falling.log tc_ppm 9.9996  0.01
expect_value   tc_bow         box_tc.tcl $cases/tc_bow.log     tc_ppm 8.3235  0.01
expect_value   tc_span        box_tc.tcl $cases/tc_rising.log  tc_span_mv 0.9375 0.001
expect_failure tc_missing     box_tc.tcl $cases/no_such_file.log       "cannot read"
expect_failure tc_garbled     box_tc.tcl $cases/tc_garbled.log         "garbled"
expect_failure tc_short       box_tc.tcl $cases/tc_short.log           "at least 7"
expect_failure tc_narrow      box_tc.tcl $cases/tc_narrow.log          "not -40"
expect_failure tc_not_started box_tc.tcl $cases/tc_not_started.log     "did not start"

# -----------------------------------------------------------------------------
# phase_margin.tcl
# -----------------------------------------------------------------------------
# Two poles at 200 Hz and 300 kHz under a gain of 1000 cross unity where
# (f / 300 kHz)^2 = 1/3, at 173.2 kHz, leaving 180 - 89.93 - 30 = 60.07 degrees.
# The three-pole answer comes from a bisection on the same formula.

proc three_pole_margin {} {
    set low 1e3
    set high 1e7
    for {set step 0} {$step < 200} {incr step} {
        set freq [expr {sqrt($low * $high)}]
        set magnitude [expr {1000.0 / sqrt((1 + ($freq / 200.0) ** 2) * (1 + ($freq / 150e3) ** 2) * (1 + ($freq / 400e3) ** 2))}]
        if {$magnitude > 1.0} {set low $freq} else {set high $freq}
    }
    set degrees [expr {180.0 / acos(-1.0)}]
    return [expr {180.0 - $degrees * (atan($freq / 200.0) + atan($freq / 150e3) + atan($freq / 400e3))}]
}

expect_value   pm_two_pole     phase_margin.tcl $cases/loop_two_pole.txt   pm_deg     60.07 0.5
expect_value   pm_unity        phase_margin.tcl $cases/loop_two_pole.txt   unity_khz  173.2 2.0
expect_value   pm_dc_gain      phase_margin.tcl $cases/loop_two_pole.txt   dc_gain_db 60.0  0.1
expect_value   pm_three_pole   phase_margin.tcl $cases/loop_three_pole.txt pm_deg [three_pole_margin] 0.5
expect_failure pm_inverted     phase_margin.tcl $cases/loop_inverted.txt    "not negative"
expect_failure pm_no_crossing  phase_margin.tcl $cases/loop_no_crossing.txt "never falls"
expect_failure pm_missing      phase_margin.tcl $cases/no_such_file.txt     "cannot read"
expect_failure pm_garbled      phase_margin.tcl $cases/tc_garbled.log       "garbled"

# -----------------------------------------------------------------------------
# pooled_sigma.tcl
# -----------------------------------------------------------------------------
# Two sets of three samples about 750 mV, with sigmas 1 and 4. Pooled about
# their common mean, 34 mV2 over 5 degrees of freedom is 2.6077 mV. The
# least and greatest set sigma are found in both orders of the sets.

proc pooled {sets} {
    global cases
    return [concat vref_mv [lmap name $sets {file join $cases $name}]]
}

expect_value   pooled_sigma           pooled_sigma.tcl [pooled {samples_narrow samples_wide}] pooled_sigma 2.6077 0.001
expect_value   pooled_count           pooled_sigma.tcl [pooled {samples_narrow samples_wide}] pooled_samples 6 0
expect_value   pooled_greatest        pooled_sigma.tcl [pooled {samples_narrow samples_wide}] greatest_set_sigma 4 1e-9
expect_value   pooled_greatest_other  pooled_sigma.tcl [pooled {samples_wide samples_narrow}] greatest_set_sigma 4 1e-9
expect_value   pooled_least           pooled_sigma.tcl [pooled {samples_narrow samples_wide}] least_set_sigma 1 1e-9
expect_value   pooled_least_other     pooled_sigma.tcl [pooled {samples_wide samples_narrow}] least_set_sigma 1 1e-9
expect_failure pooled_no_folder       pooled_sigma.tcl [pooled {samples_narrow no_such_folder}] "no folder"
expect_failure pooled_garbled         pooled_sigma.tcl [pooled {samples_narrow samples_garbled}] "garbled"
expect_failure pooled_missing         pooled_sigma.tcl [pooled {samples_narrow samples_missing}] "0 lines of vref_mv"
expect_failure pooled_twice           pooled_sigma.tcl [pooled {samples_narrow samples_twice}] "2 lines of vref_mv"
expect_failure pooled_empty           pooled_sigma.tcl [pooled {samples_narrow samples_narrow/tt_sample_1}] "0 samples"

puts "$passed passed, $failed failed"
exit [expr {$hard_failures > 0}]
