#!/usr/bin/env tclsh
# =============================================================================
# model_test.tcl  known-answer tests of the model's fit
# =============================================================================
#
# Usage: tclsh tests/model_test.tcl (from the project root)
# Ends with the line "N passed, N failed".

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases $root/tests/cases
source $root/model/fit.tcl
source $root/model/frames.tcl

source $root/tests/report.tcl

set temps {-40 -20 0 20 27 45 65 85}

# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------
# model_blocks.log holds three records among ngspice's own lines, one of
# which starts with the tag but has no temperature.

set points [fit::records [read_case model_blocks.log] loop_point 4]
report records_count  [expr {[dict size $points] == 3}] "read [dict size $points] records"
report records_values [expr {[lindex [dict get $points -40.0] 1] == 3.97e-05}] "read [dict get $points -40.0]"
expect_error records_garbled  {fit::records [read_case model_garbled.log] loop_point 4} "garbled"
expect_error records_short    {fit::records [read_case model_blocks.log] loop_point 5} "not 5"
expect_error records_repeated {fit::records [read_case model_repeated.log] loop_point 4} "twice"
expect_error records_missing  {fit::records [read_case model_blocks.log] pnp_point 4} "at least 3"

# -----------------------------------------------------------------------------
# Least squares
# -----------------------------------------------------------------------------

lassign [fit::least_squares {{1 -1} {1 0} {1 2}} {-1 2 8}] offset slope
report squares_line [expr {[near $offset 2 1e-12] && [near $slope 3 1e-12]}] "got $offset $slope"
expect_error squares_singular {fit::least_squares {{1 2} {2 4} {3 6}} {1 2 3}} "singular"

# -----------------------------------------------------------------------------
# PNP
# -----------------------------------------------------------------------------
# VEB is written from a known law (is0 1e-17 A, eg 1.15 V, xti 3.5, nf 1.02,
# area2 7.6) and must be read back. A factor of 2 in is0 moves VEB by
# 18 mV, far outside these tolerances.

proc saturation {is0 eg xti nf temp} {
    set ratio [expr {($temp + 273.15) / 300.15}]
    set vt [fit::thermal_voltage $temp]
    expr {$is0 * $ratio ** ($xti / $nf) * exp($eg / ($nf * $vt) * ($ratio - 1))}
}

set currents {1.0e-6 1.5e-6 2.2e-6}
set points [dict create]
foreach temp $temps {
    set vt  [fit::thermal_voltage $temp]
    set is1 [saturation 1e-17 1.15 3.5 1.02 $temp]
    set record {}
    foreach current $currents {lappend record [expr {1.02 * $vt * log($current / $is1)}]}
    lappend record [expr {1.02 * $vt * log(1.5e-6 / (7.6 * $is1))}]
    dict set points [expr {double($temp)}] $record
}
set pnp [fit::pnp $points $currents 27]
report pnp_is0   [near [dict get $pnp is0] 1e-17 1e-20]  "got [dict get $pnp is0]"
report pnp_eg    [near [dict get $pnp eg] 1.15 1e-4]     "got [dict get $pnp eg]"
report pnp_xti   [near [dict get $pnp xti] 3.5 1e-3]     "got [dict get $pnp xti]"
report pnp_nf    [near [dict get $pnp nf] 1.02 1e-6]     "got [dict get $pnp nf]"
report pnp_area2 [near [dict get $pnp area2] 7.6 1e-6]   "got [dict get $pnp area2]"
expect_error pnp_currents {fit::pnp $points {2.2e-6 1.5e-6 1.0e-6} 27} "must rise"

# Swapping the outer currents makes the slope negative, which no PNP gives.
set swapped [dict create]
dict for {temp record} $points {
    dict set swapped $temp [list [lindex $record 2] [lindex $record 1] [lindex $record 0] [lindex $record 3]]
}
expect_error pnp_swapped {fit::pnp $swapped $currents 27} "not that of a working PNP"

# -----------------------------------------------------------------------------
# Resistors
# -----------------------------------------------------------------------------
# runit 9000 Ohm, tc1 -3e-6, tc2 1e-8, vcr -5e-4 per V, filter unit 217 kOhm
# and the filter at 800 Ohm with its bypass on.

set points [dict create]
foreach temp $temps {
    set dt [expr {$temp - 25.0}]
    set unit [expr {9000.0 * (1 - 3e-6 * $dt + 1e-8 * $dt * $dt)}]
    dict set points [expr {double($temp)}] [list [expr {$unit * (1 - 5e-4 * 0.3)}] \
        [expr {$unit * (1 - 5e-4 * 1.2)}] 217e3 800.0]
}
set resistors [fit::resistors $points 0.3 1.2 25]
report resistor_runit  [near [dict get $resistors runit] 9000 1e-6]        "got [dict get $resistors runit]"
report resistor_tc1    [near [dict get $resistors tc1] -3e-6 1e-10]       "got [dict get $resistors tc1]"
report resistor_tc2    [near [dict get $resistors tc2] 1e-8 1e-12]        "got [dict get $resistors tc2]"
report resistor_vcr    [near [dict get $resistors vcr] -5e-4 1e-9]        "got [dict get $resistors vcr]"
report resistor_filter [near [dict get $resistors filter_unit] 217e3 1e-6] "got [dict get $resistors filter_unit]"
dict set points 27.0 [list 9000.0 -1.0 217e3 800.0]
expect_error resistor_negative {fit::resistors $points 0.3 1.2 25} "resistance"

# -----------------------------------------------------------------------------
# Amplifier and supply
# -----------------------------------------------------------------------------
# Offset 45 uV + 0.1 uV/C from 27 C, read with 61.3 uV more from VO over a
# gain of 2e4, active current 12.4 uA + 0.05 uA/C, power-down current 0.5 nA
# doubling every 20 C.

set points [dict create]
foreach temp $temps {
    set dt [expr {$temp - 27.0}]
    dict set points [expr {double($temp)}] [list 1.226 [expr {45e-6 + 1e-7 * $dt + 1.226 / 2e4}] \
        [expr {12.4 + 0.05 * $dt}] [expr {0.5 * 2 ** ($dt / 20.0)}]]
}
set amplifier [fit::loop $points 27 2e4]
report loop_vos0  [near [dict get $amplifier vos0] 45e-6 1e-12]   "got [dict get $amplifier vos0]"
report loop_vos1  [near [dict get $amplifier vos1] 1e-7 1e-13]    "got [dict get $amplifier vos1]"
report loop_iact0 [near [dict get $amplifier iact0] 12.4e-6 1e-12] "got [dict get $amplifier iact0]"
report loop_iact1 [near [dict get $amplifier iact1] 5e-8 1e-14]   "got [dict get $amplifier iact1]"
report loop_ipd0  [near [dict get $amplifier ipd0] 0.5e-9 1e-15]  "got [dict get $amplifier ipd0]"
report loop_ipdt  [near [dict get $amplifier ipdt] [expr {log(2) / 20}] 1e-9] "got [dict get $amplifier ipdt]"
dict set points 27.0 [list 1.226 45e-6 12.4 0.0]
expect_error loop_no_leakage {fit::loop $points 27 2e4} "power-down current"

# -----------------------------------------------------------------------------
# Comparison
# -----------------------------------------------------------------------------
# Differences of 1 mV at -40 C and 2.5 mV at 85 C, in both orders and with
# either set above the other.

set transistors [dict create -40.0 {0.7500} 27.0 {0.7510} 85.0 {0.7490}]
set model       [dict create -40.0 {0.7510} 27.0 {0.7510} 85.0 {0.7465}]
set reversed    [dict create -40.0 {0.7475} 27.0 {0.7510} 85.0 {0.7500}]
set reversed_transistors [dict create -40.0 {0.7500} 27.0 {0.7510} 85.0 {0.7490}]
report compare_largest [near [fit::largest_difference_mv $model $transistors] 2.5 1e-9] \
    "got [fit::largest_difference_mv $model $transistors]"
report compare_swapped [near [fit::largest_difference_mv $transistors $model] 2.5 1e-9] \
    "got [fit::largest_difference_mv $transistors $model]"
report compare_order [near [fit::largest_difference_mv $reversed $reversed_transistors] 2.5 1e-9] \
    "got [fit::largest_difference_mv $reversed $reversed_transistors]"
expect_error compare_missing {fit::largest_difference_mv [dict remove $model 27.0] $transistors} "temperatures differ"

# -----------------------------------------------------------------------------
# Frames
# -----------------------------------------------------------------------------
# Samples of time, EN, READY and VREF. In the long frame EN crosses 0.9 V at
# 0.5 us and READY at 11.5 us, where VREF reads 0.7485 V against 0.75 V at
# the frame's end: 11.0 us and 0.2 %. The short frame gives 10.0 us and 0 %.
# Both orders are read, so the worst is found wherever it lies.

set long_frame {
    {0      0   0   0}     {1e-6  1.8 0   0.5}   {11e-6 1.8 0   0.747}
    {12e-6  1.8 1.8 0.750} {20e-6 1.8 1.8 0.75}  {30e-6 1.8 1.8 0.75}
    {31e-6  0   0   0.75}
}
set short_frame {
    {40e-6  0   0   0}     {41e-6 1.8 0   0.3}   {50e-6 1.8 0   0.75}
    {51e-6  1.8 1.8 0.75}  {60e-6 1.8 1.8 0.75}  {61e-6 0   0   0.75}
}
proc shifted {samples offset} {
    lmap sample $samples {lreplace $sample 0 0 [expr {[lindex $sample 0] + $offset}]}
}
set long_first  [frames::measure [concat $long_frame $short_frame]]
set short_first [frames::measure [concat [shifted $short_frame -40e-6] [shifted $long_frame 40e-6]]]

report frames_count [expr {[llength $long_first] == 2}] "read [llength $long_first] frames"
report frames_ready [near [lindex $long_first 0 0] 11.0 1e-9] "got [lindex $long_first 0 0] us"
report frames_short [near [lindex $long_first 1 0] 10.0 1e-9] "got [lindex $long_first 1 0] us"
report frames_error [near [lindex $long_first 0 1] 0.2 1e-9] "got [lindex $long_first 0 1] %"
foreach {name frames} [list long_first $long_first short_first $short_first] {
    report frames_worst_ready_$name [near [frames::worst $frames 0] 11.0 1e-9] "got [frames::worst $frames 0]"
    report frames_worst_error_$name [near [frames::worst $frames 1] 0.2 1e-9] "got [frames::worst $frames 1]"
}
set no_ready [lmap sample $long_frame {lreplace $sample 2 2 0}]
expect_error frames_no_ready {frames::measure $no_ready} "never rose"
expect_error frames_missing  {frames::read_waveform $cases/no_such_file.txt} "cannot read"
expect_error frames_garbled  {frames::read_waveform $cases/model_garbled.log} "garbled"

# -----------------------------------------------------------------------------
# Bench without signoff's run folder
# -----------------------------------------------------------------------------

set status [catch {exec env -u SIGNOFF_DIR -u SIGNOFF_HEADER -u SIGNOFF_NETLIST \
    tclsh $root/model/model_bench.tcl 2>@1} output]
report bench_no_run [expr {$status != 0 && [string match "*SIGNOFF_DIR is not set*" $output]}] \
    "expected a failure naming SIGNOFF_DIR, got status $status: $output"

finish
