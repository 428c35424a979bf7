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
# The combined library gives -2.47e-3 at 2000 Ohm per square, -2.62e-3 at
# the high corner's 2300 and -2.32e-3 at the low corner's 1700. The device
# library gives -1.47e-3 at every corner.

foreach {reading sheet expected} {
    combined 2000 -2.47e-3
    combined 2300 -2.62e-3
    combined 1700 -2.32e-3
    libsref  2000 -1.47e-3
    libsref  2300 -1.47e-3
    libsref  1700 -1.47e-3
} {
    lassign [resistor::coefficients $reading $sheet] tc1 tc2
    report coefficients_${reading}_$sheet [expr {[near $tc1 $expected 1e-9] && [near $tc2 2.7e-6 1e-15]}] "got $tc1 $tc2"
}
expect_error coefficients_reading {resistor::coefficients nokit 2000} "unknown reading"
expect_error coefficients_sheet   {resistor::coefficients combined -5} "not a positive"
expect_error coefficients_garbled {resistor::coefficients libsref 2k} "not a positive"

# -----------------------------------------------------------------------------
# Expansion about 27 C
# -----------------------------------------------------------------------------
# SCALE (1 + tc1 (T - 27) + tc2 (T - 27)^2) must equal the kit's polynomial
# about the reading's tnom at every temperature. The combined library at
# 2000 Ohm per square gives 1 - 0.1482 + 0.00972 = 0.86152 at 85 C and
# 1.1719575 at -40 C, and at 2300 it gives 0.85252 and 1.1817075. The
# device library about 27 C gives 1 - 0.08526 + 0.0090828 = 0.9238228 at
# 85 C, 1.1106103 at -40 C and 1.0029508 at 25 C at either sheet.

foreach {reading sheet temp expected} {
    combined 2000  85 0.86152
    combined 2000 -40 1.1719575
    combined 2000  25 1.0
    combined 2300  85 0.85252
    combined 2300 -40 1.1817075
    libsref  2000  85 0.9238228
    libsref  2000 -40 1.1106103
    libsref  2000  25 1.0029508
    libsref  2300  85 0.9238228
    libsref  2300 -40 1.1106103
} {
    lassign [resistor::expansion $reading] scale tc1 tc2
    set scale [evaluate $scale $sheet]
    set tc1 [evaluate $tc1 $sheet]
    set tc2 [evaluate $tc2 $sheet]
    set dt [expr {$temp - 27.0}]
    set value [expr {$scale * (1 + $tc1 * $dt + $tc2 * $dt * $dt)}]
    report expansion_${reading}_${sheet}_$temp [near $value $expected 1e-9] "got $value"
}
lassign [resistor::expansion combined] scale
report expansion_at_27 [near [evaluate $scale 2000] [expr {1 - 2 * 2.47e-3 + 4 * 2.7e-6}] 1e-12] "got [evaluate $scale 2000]"

lassign [resistor::expansion libsref] scale tc1 tc2
set values [list [evaluate $scale 2300] [evaluate $tc1 2300] [evaluate $tc2 2300]]
report expansion_libsref_as_written [expr {$values == {1 -0.00147 2.7e-6}}] "got $values"
expect_error expansion_reading {resistor::expansion nokit} "unknown reading"

# -----------------------------------------------------------------------------
# Restored text
# -----------------------------------------------------------------------------
# The unit's body becomes one element with its own coefficients, and the
# other resistor of the file keeps its model card. The device library's
# reading goes on as the kit writes it.

set text [read_case resistor_models.spice]
set kit_expression {rbody*(1-bp2+bp2*sqrt(1+(bq2*abs(v(t1,t2))*Efac)**2))*  (sub1+sub2*tanh(sub3*(min(v(sub,r1)+v(sub,r1),sub4)+sub5))) / (sub1+sub2*tanh(sub3*sub5))}

lassign [resistor::expansion combined] scale tc1 tc2
set restored [resistor::restore $text combined behavioural]
set element "rbody t1 t2 r = {$scale*($kit_expression)} tc1 = {$tc1} tc2 = {$tc2}"
report restore_behavioural [expr {[string first $element $restored] >= 0}] "no element '$element' in the restored text"
report restore_one_body [expr {[regexp -all -line {^rbody t1 t2 r = } $restored] == 1}] "restored text:\n$restored"
report restore_other_kept [expr {[string first "rbody t1 t2 resbody r = {rbody*(1+0.01*abs(v(t1,t2)))}" $restored] >= 0}] "the other resistor's body changed"
report restore_no_continuation [expr {[string first "+ (sub1" $restored] < 0}] "the continuation line is still there"

set restored [resistor::restore $text libsref linear]
set element "rbody t1 t2 r = {1*rbody} tc1 = {(-1.47e-3)} tc2 = {2.7e-6}"
report restore_linear [expr {[string first $element $restored] >= 0}] "no element '$element' in the restored text"

set restored [resistor::restore $text libsref behavioural]
set element "rbody t1 t2 r = {1*($kit_expression)} tc1 = {(-1.47e-3)} tc2 = {2.7e-6}"
report restore_libsref [expr {[string first $element $restored] >= 0}] "no element '$element' in the restored text"

expect_error restore_missing {resistor::restore [read_case resistor_models_missing.spice] combined linear} "0 subcircuits"
expect_error restore_twice   {resistor::restore [read_case resistor_models_twice.spice] combined linear} "2 body elements"
expect_error restore_inline  {resistor::restore [read_case resistor_models_inline.spice] combined linear} "not in the expected form"
expect_error restore_reading {resistor::restore [read_case resistor_models.spice] nokit linear} "unknown reading"
expect_error restore_body    {resistor::restore [read_case resistor_models.spice] combined noisy} "unknown body"

# -----------------------------------------------------------------------------
# Unit check
# -----------------------------------------------------------------------------
# A unit of 9000 Ohm, 1 % of it in heads without a coefficient, and a body
# whose polynomial holds about TNOM. The exact restored unit departs by the
# heads' share, 1 %. A temperature term twice the kit's departs by 98 %,
# one of the other sign by 199 %. A term 1.5 times the kit's at one end
# and 1.2 times at the other departs by 48.5 %, in either order.

proc unit {tc1 tc2 tnom {scale_cold 1.0} {scale_hot 1.0}} {
    set points [dict create]
    foreach {temp scale} [list -40.0 $scale_cold 25.0 1.0 85.0 $scale_hot] {
        set dt [expr {$temp - $tnom}]
        dict set points $temp [expr {90.0 + 8910.0 * (1 + $scale * ($tc1 * $dt + $tc2 * $dt * $dt))}]
    }
    return $points
}

set plain [unit 0 0 25]
foreach {name restored reading sheet expected} [list \
    exact_combined    [unit -2.47e-3  2.7e-6 25]         combined 2000 0.01 \
    exact_libsref     [unit -1.47e-3  2.7e-6 27]         libsref  2000 0.01 \
    exact_libsref_low [unit -1.47e-3  2.7e-6 27]         libsref  1700 0.01 \
    doubled_combined  [unit -4.94e-3  5.4e-6 25]         combined 2000 0.98 \
    doubled_libsref   [unit -2.94e-3  5.4e-6 27]         libsref  2300 0.98 \
    sign_combined     [unit  2.47e-3 -2.7e-6 25]         combined 2000 1.99 \
    sign_libsref      [unit  1.47e-3 -2.7e-6 27]         libsref  2300 1.99 \
    worst_cold        [unit -2.47e-3  2.7e-6 25 1.5 1.2] combined 2000 0.485 \
    worst_hot         [unit -2.47e-3  2.7e-6 25 1.2 1.5] combined 2000 0.485 \
] {
    set error [resistor::check_unit $plain $restored $reading $sheet]
    report unit_$name [near $error $expected 1e-9] "got $error, expected $expected"
}

# Misreadings the check must see. A tc1 scaled to the high corner and
# expanded about 25 C departs by 13.7 % at 85 C, the device library's tc1
# about 25 C by 4.27 % at -40 C, and each library's reading checked as the
# other's by 80.0 % and 45.5 % at 85 C.

foreach {name restored reading sheet expected} [list \
    corner_scaled        [unit -1.62e-3 2.7e-6 25] libsref  2300 0.1368914 \
    libsref_about_25     [unit -1.47e-3 2.7e-6 25] libsref  2000 0.0426938 \
    combined_as_libsref  [unit -2.47e-3 2.7e-6 25] libsref  2000 0.7996881 \
    libsref_as_combined  [unit -1.47e-3 2.7e-6 27] combined 2000 0.4554056 \
] {
    set error [resistor::check_unit $plain $restored $reading $sheet]
    report unit_$name [near $error $expected 1e-6] "got $error, expected $expected"
}

# 45 C is 20 C from the combined library's tnom but only 18 C from the
# device library's, which leaves the latter one point.
set near_plain    [dict create -40.0 9000 25.0 9000 45.0 9000]
set near_restored [dict create -40.0 10000 25.0 9000 45.0 8800]
report unit_tnom_combined [expr {![catch {resistor::check_unit $near_plain $near_restored combined 2000}]}] "the combined check did not run"
expect_error unit_tnom_libsref {resistor::check_unit $near_plain $near_restored libsref 2000} "1 unit points more than 20 C from 27.0 C"

expect_error unit_no_point  {resistor::check_unit [unit 0 0 25] [dict create -40.0 1 25.0 1] combined 2000} "no restored value"
expect_error unit_too_near  {resistor::check_unit [dict create 20.0 9000 25.0 9000 85.0 9000] [dict create 20.0 9000 25.0 9000 85.0 8000] combined 2000} "at least 2"
expect_error unit_reading   {resistor::check_unit [unit 0 0 25] [unit 0 0 25] nokit 2000} "unknown reading"
expect_error unit_sheet     {resistor::check_unit [unit 0 0 25] [unit 0 0 25] combined nan} "not a positive"

set points [resistor::unit_points [read_case unit_points.log]]
report unit_points_read [expr {[dict size $points] == 3 && [dict get $points -40.0] == 10685.2}] "got $points"
expect_error unit_points_garbled {resistor::unit_points [read_case unit_points_garbled.log]} "garbled"
expect_error unit_points_none    {resistor::unit_points "Circuit: nothing"} "no unit_point"
expect_error unit_points_twice   {resistor::unit_points "unit_point 25 9000\nunit_point 25.0 9001"} "twice"

# -----------------------------------------------------------------------------
# Section of ngspice's library
# -----------------------------------------------------------------------------

proc header {args} {
    set lines {}
    foreach name $args {lappend lines ".include /opt/pdk/sky130A/libs.tech/combined/continuous/$name"}
    return [join $lines "\n"]
}

foreach {file expected} {parameters_res_nom.spice tt parameters_res_high.spice hh parameters_res_low.spice ll} {
    set section [resistor::kit_section [header parameters_fet_ss.spice $file parameters_cap_high.spice]]
    report kit_section_$expected [expr {$section eq $expected}] "got $section"
}
expect_error kit_section_unknown {resistor::kit_section [header parameters_res_nokit.spice]} "no section of ngspice's library for parameters_res_nokit.spice"
expect_error kit_section_missing {resistor::kit_section [header parameters_fet_ss.spice parameters_cap_high.spice]} "includes 0 resistor parameter files"
expect_error kit_section_twice   {resistor::kit_section [header parameters_res_high.spice parameters_res_low.spice]} "includes 2 resistor parameter files"
expect_error kit_section_garbled {resistor::kit_section ".include /opt/pdk/parameters_res_high.spice tt"} "includes 0 resistor parameter files"

# -----------------------------------------------------------------------------
# Kit comparison
# -----------------------------------------------------------------------------
# A kit unit of 11000, 10000 and 9000 Ohm at -40, 25 and 85 C has ratios
# 1.1 and 0.9, a temperature term of 0.1 at either end. A restored unit of
# other size with the same ratios departs by nothing. Ratios 0.004 off at
# one end and 0.002 at the other depart by 4 %, in either order. A term
# twice the kit's departs by 100 %, one of the other sign by 200 %.

proc ratio_unit {cold hot {reference 10000.0}} {
    dict create -40.0 [expr {$cold * $reference}] 25.0 $reference 85.0 [expr {$hot * $reference}]
}

set kit [ratio_unit 1.1 0.9]
set ratios [resistor::ratios $kit]
report kit_ratios [expr {[near [dict get $ratios -40.0] 1.1 1e-12] && [dict get $ratios 25.0] == 1.0 && [near [dict get $ratios 85.0] 0.9 1e-12]}] "got $ratios"

foreach {name restored expected} [list \
    same_ratios [ratio_unit 1.1   0.9   9500.0] 0.0 \
    cold_worse  [ratio_unit 1.104 0.898]         0.04 \
    hot_worse   [ratio_unit 1.102 0.896]         0.04 \
    doubled     [ratio_unit 1.2   0.8]           1.0 \
    sign        [ratio_unit 0.9   1.1]           2.0 \
] {
    set error [resistor::compare_kit $kit $restored]
    report kit_$name [near $error $expected 1e-9] "got $error, expected $expected"
}

# A lone unit through section hh of ngspice's library, against the
# restored libsref unit of the high corner (1.22 % at 85 C) and against
# the old reading that scaled tc1 with the corner (12.2 % at 85 C)
set kit_hh [resistor::unit_points [read_case kit_unit_hh.log]]
set error [resistor::compare_kit $kit_hh [resistor::unit_points [read_case unit_libsref_hh.log]]]
report kit_hh_libsref [near $error 0.0121871 1e-6] "got $error"
set error [resistor::compare_kit $kit_hh [resistor::unit_points [read_case unit_scaled_hh.log]]]
report kit_hh_scaled [near $error 0.1217397 1e-6] "got $error"

expect_error kit_no_hot       {resistor::compare_kit $kit [dict create -40.0 11000 25.0 10000]} "no restored value at 85.0 C"
expect_error kit_no_reference {resistor::compare_kit $kit [dict create -40.0 11000 85.0 9000]} "no unit point at 25 C"
expect_error kit_no_kit_reference {resistor::compare_kit [dict create -40.0 11000 85.0 9000] $kit} "no unit point at 25 C"
expect_error kit_one_point    {resistor::compare_kit [dict create 25.0 10000 85.0 9000] $kit} "1 kit points"
expect_error kit_no_term      {resistor::compare_kit [ratio_unit 1.0 0.9] $kit} "no temperature term at -40.0 C"

finish
