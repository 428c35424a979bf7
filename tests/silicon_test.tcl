#!/usr/bin/env tclsh
# =============================================================================
# silicon_test.tcl  known-answer tests of the restored resistor models
# =============================================================================
#
# Usage: tclsh tests/silicon_test.tcl (from the project root)
# Ends with the line "N passed, N failed".

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases $root/tests/cases
source $root/scripts/resistor_models.tcl

source $root/tests/report.tcl

# A SPICE expression of the expansion at sheet resistance SHEET
proc evaluate {expression sheet} {
    expr [string map [list $resistor::sheet_param $sheet] $expression]
}

# -----------------------------------------------------------------------------
# Coefficients
# -----------------------------------------------------------------------------
# At 2000 Ohm per square the combined library gives -2.47e-3 and the device
# library -1.47e-3. At the high corner's 2300 they give -2.62e-3 and -1.62e-3.

foreach {reading sheet expected} {combined 2000 -2.47e-3 libsref 2000 -1.47e-3 combined 2300 -2.62e-3 libsref 2300 -1.62e-3} {
    lassign [resistor::coefficients $reading $sheet] tc1 tc2
    report coefficients_${reading}_$sheet [expr {[near $tc1 $expected 1e-9] && $tc2 == 2.7e-6}] "got $tc1 $tc2"
}
expect_error coefficients_reading {resistor::coefficients nokit 2000} "unknown reading"
expect_error coefficients_sheet   {resistor::coefficients combined -5} "not a positive"

# -----------------------------------------------------------------------------
# Expansion about 27 C
# -----------------------------------------------------------------------------
# SCALE (1 + tc1 (T - 27) + tc2 (T - 27)^2) must equal the kit's
# 1 + a (T - 25) + b (T - 25)^2 at every temperature. At 85 C with 2000 Ohm
# per square that is 1 - 0.1482 + 0.00972 = 0.86152, and at -40 C 1.1719575.

foreach {reading temp expected} {combined 85 0.86152 combined -40 1.1719575 libsref 85 0.92152 libsref -40 1.1069575} {
    lassign [resistor::expansion $reading] scale tc1 tc2
    set scale [evaluate $scale 2000]
    set tc1 [evaluate $tc1 2000]
    set tc2 [evaluate $tc2 2000]
    set dt [expr {$temp - 27.0}]
    set value [expr {$scale * (1 + $tc1 * $dt + $tc2 * $dt * $dt)}]
    report expansion_${reading}_$temp [near $value $expected 1e-9] "got $value"
}
lassign [resistor::expansion combined] scale
report expansion_at_27 [near [evaluate $scale 2000] [expr {1 - 2 * 2.47e-3 + 4 * 2.7e-6}] 1e-12] "got [evaluate $scale 2000]"

# -----------------------------------------------------------------------------
# Restored text
# -----------------------------------------------------------------------------
# The unit's body becomes one element with its own coefficients, and the
# other resistor of the file keeps its model card.

set text [read_case resistor_models.spice]
set kit_expression {rbody*(1-bp2+bp2*sqrt(1+(bq2*abs(v(t1,t2))*Efac)**2))*  (sub1+sub2*tanh(sub3*(min(v(sub,r1)+v(sub,r1),sub4)+sub5))) / (sub1+sub2*tanh(sub3*sub5))}

lassign [resistor::expansion combined] scale tc1 tc2
set restored [resistor::restore $text combined behavioural]
set element "rbody t1 t2 r = {$scale*($kit_expression)} tc1 = {$tc1} tc2 = {$tc2}"
report restore_behavioural [expr {[string first $element $restored] >= 0}] "no element '$element' in the restored text"
report restore_one_body [expr {[regexp -all -line {^rbody t1 t2 r = } $restored] == 1}] "restored text:\n$restored"
report restore_other_kept [expr {[string first "rbody t1 t2 resbody r = {rbody*(1+0.01*abs(v(t1,t2)))}" $restored] >= 0}] "the other resistor's body changed"
report restore_no_continuation [expr {[string first "+ (sub1" $restored] < 0}] "the continuation line is still there"

lassign [resistor::expansion libsref] scale tc1 tc2
set restored [resistor::restore $text libsref linear]
set element "rbody t1 t2 r = {$scale*rbody} tc1 = {$tc1} tc2 = {$tc2}"
report restore_linear [expr {[string first $element $restored] >= 0}] "no element '$element' in the restored text"

expect_error restore_missing {resistor::restore [read_case resistor_models_missing.spice] combined linear} "0 subcircuits"
expect_error restore_twice   {resistor::restore [read_case resistor_models_twice.spice] combined linear} "2 body elements"
expect_error restore_inline  {resistor::restore [read_case resistor_models_inline.spice] combined linear} "not in the expected form"
expect_error restore_reading {resistor::restore [read_case resistor_models.spice] nokit linear} "unknown reading"
expect_error restore_body    {resistor::restore [read_case resistor_models.spice] combined noisy} "unknown body"

# -----------------------------------------------------------------------------
# Unit check
# -----------------------------------------------------------------------------
# A unit of 9000 Ohm, 1 % of it in heads without a coefficient. The exact
# restored unit departs by the heads' share, 1 %. A tc1 twice the kit's, or
# of the other sign, departs by about 100 % and 200 %. An error at one end
# alone is found in either order.

proc unit {tc1 tc2 {scale_cold 1.0} {scale_hot 1.0}} {
    set points [dict create]
    foreach {temp scale} [list -40.0 $scale_cold 25.0 1.0 85.0 $scale_hot] {
        set dt [expr {$temp - 25.0}]
        dict set points $temp [expr {90.0 + 8910.0 * (1 + $scale * ($tc1 * $dt + $tc2 * $dt * $dt))}]
    }
    return $points
}

set plain [unit 0 0]
set error [resistor::check_unit $plain [unit -2.47e-3 2.7e-6] combined 2000]
report unit_exact [near $error 0.01 1e-6] "got $error"
set error [resistor::check_unit $plain [unit -4.94e-3 2.7e-6] combined 2000]
report unit_doubled [expr {$error > 0.9}] "got $error"
set error [resistor::check_unit $plain [unit 2.47e-3 -2.7e-6] combined 2000]
report unit_sign [expr {$error > 1.9}] "got $error"
set cold [resistor::check_unit $plain [unit -2.47e-3 2.7e-6 1.5 1.0] combined 2000]
set hot  [resistor::check_unit $plain [unit -2.47e-3 2.7e-6 1.0 1.5] combined 2000]
report unit_worst_cold [expr {$cold > 0.45}] "got $cold"
report unit_worst_hot  [expr {$hot > 0.45}] "got $hot"
set error [resistor::check_unit $plain [unit -1.47e-3 2.7e-6] combined 2000]
report unit_wrong_reading [expr {$error > 0.3}] "got $error"
expect_error unit_no_point  {resistor::check_unit [unit 0 0] [dict create -40.0 1 25.0 1] combined 2000} "no restored value"
expect_error unit_too_near  {resistor::check_unit [dict create 20.0 9000 25.0 9000 85.0 9000] [dict create 20.0 9000 25.0 9000 85.0 8000] combined 2000} "at least 2"

set points [resistor::unit_points [read_case unit_points.log]]
report unit_points_read [expr {[dict size $points] == 3 && [dict get $points -40.0] == 10685.2}] "got $points"
expect_error unit_points_garbled {resistor::unit_points [read_case unit_points_garbled.log]} "garbled"
expect_error unit_points_none    {resistor::unit_points "Circuit: nothing"} "no unit_point"
expect_error unit_points_twice   {resistor::unit_points "unit_point 25 9000\nunit_point 25.0 9001"} "twice"

finish
