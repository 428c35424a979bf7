#!/usr/bin/env tclsh
# =============================================================================
# model_bench.tcl  fits the model and compares it with the transistors
# =============================================================================
#
# Usage: tclsh model/model_bench.tcl (a command bench of signoff)
# Prints "vref_error_mv = N" and "tc_silicon_ppm = N". Every other line
# goes to fit.txt and the ngspice logs in SIGNOFF_DIR.

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/model/fit.tcl
source $root/scripts/deck.tcl
source $root/scripts/resistor_models.tcl

proc fail {message} {
    puts stderr "model_bench: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)] || $env($name) eq ""} {fail "$name is not set"}
}
set run $env(SIGNOFF_DIR)
cd $run

# -----------------------------------------------------------------------------
# Fit settings
# -----------------------------------------------------------------------------
# The currents and common modes are those that model/blocks.sp forces. The
# silicon card adds the res_xhigh_po body coefficient that ngspice drops, as
# the combined library states it about 25 C. The unit's heads, 0.6 % of it,
# are taken at the body's sheet resistance.

set tnom         27.0
set tnomr        25.0
set currents     {1.0e-6 1.5e-6 2.2e-6}
set common_low   0.30
set common_high  1.20
set unit_squares [expr {(25.8 - 0.0592) / (5.73 - 0.056)}]

# The amplifier's gain and bandwidth shape only transients. They are the
# model's defaults, set for the loop bench's crossover near 150 kHz and DC
# loop gain near 56 dB with a feedback factor of about 0.05.
set gain         2e4

# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

foreach {source target} [list $env(SIGNOFF_HEADER) header.spice $env(SIGNOFF_NETLIST) cells.spice] {
    if {[file normalize $source] ne [file normalize $target]} {file copy -force $source $target}
}
file copy -force $root/spice/readyref_analog.spice readyref_analog.spice
foreach deck {blocks loop_block model} {
    file copy -force $root/model/$deck.sp $deck.sp
}

# The transistors run the tc bench's own deck.
if {[catch {deck::from_bench $root/benches/tc.sp header.spice cells.spice} text]} {fail $text}
set file [open transistors.sp w]
puts -nonewline $file $text
close $file

# One thread for each ngspice run
set file [open .spiceinit w]
puts $file "set num_threads=1"
close $file

proc simulate {deck} {
    if {[catch {deck::simulate $deck} text]} {fail $text}
    return $text
}

proc read_records {text tag count} {
    if {[catch {fit::records $text $tag $count} result]} {fail $result}
    return $result
}

# -----------------------------------------------------------------------------
# Block simulations and fit
# -----------------------------------------------------------------------------

set blocks [simulate blocks]
set loop   [simulate loop_block]

if {[catch {
    set pnp       [fit::pnp [read_records $blocks pnp_point 4] $currents $tnom]
    set resistors [fit::resistors [read_records $blocks resistor_point 4] $common_low $common_high $tnomr]
    set amplifier [fit::loop [read_records $loop loop_point 4] $tnom $gain]
} message]} {fail $message}

set sheet   [expr {[dict get $resistors runit] / $unit_squares}]
lassign [resistor::coefficients combined $sheet] kit_tc1 kit_tc2

# RF is sixteen filter units, and the bypass is read in parallel with it.
set rf     [expr {16 * [dict get $resistors filter_unit]}]
set bypass [dict get $resistors bypass]
if {$bypass >= $rf} {fail "the bypass reads $bypass Ohm, no lower than RF"}
set rfast  [expr {1.0 / (1.0 / $bypass - 1.0 / $rf)}]

set parameters [dict create tnom $tnom tnomr $tnomr]
foreach key {is0 eg xti nf area2} {dict set parameters $key [dict get $pnp $key]}
foreach key {runit vcr tc1 tc2} {dict set parameters $key [dict get $resistors $key]}
foreach key {vos0 vos1 iact0 iact1 ipd0 ipdt} {dict set parameters $key [dict get $amplifier $key]}
dict set parameters rf $rf
dict set parameters rfast $rfast
dict set parameters a0 $gain

proc model_card {name parameters} {
    set card ".model $name readyref"
    dict for {key value} $parameters {append card "\n+ $key=[format %.6e $value]"}
    return $card
}

set silicon $parameters
dict set silicon tc1 [expr {[dict get $parameters tc1] + $kit_tc1}]
dict set silicon tc2 [expr {[dict get $parameters tc2] + $kit_tc2}]

set file [open fit.spice w]
puts $file "* fit.spice  written by model/model_bench.tcl from the block simulations"
puts $file [model_card readyref_ngspice $parameters]
puts $file [model_card readyref_silicon $silicon]
close $file

# -----------------------------------------------------------------------------
# Model against transistors
# -----------------------------------------------------------------------------

if {[catch {exec openvaf $root/model/readyref.va -o readyref.osdi 2>@1} message]} {
    fail "openvaf failed: $message"
}
if {![file exists readyref.osdi]} {fail "openvaf wrote no readyref.osdi"}

set transistors [simulate transistors]
set model       [simulate model]

set transistor_points [read_records $transistors tc_point 1]
set model_points      [read_records $model model_point 1]
set silicon_points    [read_records $model silicon_point 1]
if {[catch {fit::largest_difference_mv $model_points $transistor_points} error_mv]} {fail $error_mv}

# The box method of the tc bench judges the silicon estimate too.
set file [open silicon.log w]
dict for {temp values} $silicon_points {puts $file "tc_point $temp [lindex $values 0]"}
close $file
if {[catch {exec tclsh $root/scripts/box_tc.tcl silicon.log} output]} {
    fail "box method on the silicon estimate: $output"
}
if {![regexp -line {^tc_ppm = (\S+)$} $output -> silicon_ppm]} {
    fail "no tc_ppm from the box method: $output"
}

# -----------------------------------------------------------------------------
# Record and figures
# -----------------------------------------------------------------------------

set file [open fit.txt w]
dict for {key value} $parameters {puts $file [format "%-6s %.6e" $key $value]}
puts $file [format "silicon tc1 %.6e, tc2 %.6e" [dict get $silicon tc1] [dict get $silicon tc2]]
dict for {temp values} $transistor_points {
    puts $file [format "%6.1f C  transistors %.6f V  model %.6f V  silicon %.6f V" $temp \
        [lindex $values 0] [lindex [dict get $model_points $temp] 0] \
        [lindex [dict get $silicon_points $temp] 0]]
}
close $file

puts [format "vref_error_mv = %.4g" $error_mv]
puts "tc_silicon_ppm = $silicon_ppm"
