#!/usr/bin/env tclsh
# =============================================================================
# silicon.tcl  temperature coefficient and noise with the kit's body restored
# =============================================================================
#
# Usage: tclsh benches/silicon.tcl (a command bench of signoff)
# Prints "tc_combined_ppm = N", "tc_libsref_ppm = N", "noise_uv = N" and
# "density_1k_nv = N". Every other line goes to the logs in SIGNOFF_DIR.

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/scripts/deck.tcl
source $root/scripts/resistor_models.tcl

proc fail {message} {
    puts stderr "silicon: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)] || $env($name) eq ""} {fail "$name is not set"}
}
cd $env(SIGNOFF_DIR)

# -----------------------------------------------------------------------------
# Check limits
# -----------------------------------------------------------------------------
# A restored unit must follow the kit's polynomial within 2 % of its
# temperature term, and the noisy unit must give its thermal noise within
# 2 %, so a kit file that the restoration misreads fails here.

set unit_tolerance  0.02
set noise_tolerance 0.02

proc read_text {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

proc write_text {path text} {
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

proc simulate {name} {
    if {[catch {deck::simulate $name} text]} {fail $text}
    return $text
}

proc figure {text name} {
    if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
        fail "no figure $name"
    }
    return $value
}

# -----------------------------------------------------------------------------
# Restored models
# -----------------------------------------------------------------------------
# Each header includes a copy of the kit's resistor models made here from
# the one that the corner's header names. Nothing of the kit is committed.

foreach {source target} [list $env(SIGNOFF_HEADER) header.spice $env(SIGNOFF_NETLIST) cells.spice] {
    if {[file normalize $source] ne [file normalize $target]} {file copy -force $source $target}
}
file copy -force $root/spice/readyref_analog.spice readyref_analog.spice
file copy -force $root/benches/operating_point.spice operating_point.spice
write_text .spiceinit "set num_threads=1\n"

set header [read_text header.spice]
set includes [regexp -all -inline -line {^\.include\s+(\S*/models_resistors\.spice)\s*$} $header]
if {[llength $includes] != 2} {fail "the header includes [expr {[llength $includes] / 2}] resistor model files, not 1"}
lassign $includes include kit_models
set kit_text [read_text $kit_models]

set copies {combined {combined behavioural} libsref {libsref behavioural} noise {combined linear}}
dict for {name spec} $copies {
    if {[catch {resistor::restore $kit_text {*}$spec} text]} {fail $text}
    write_text models_$name.spice $text
    write_text header_$name.spice [string map [list $include ".include models_$name.spice"] $header]
}

# -----------------------------------------------------------------------------
# Unit check
# -----------------------------------------------------------------------------

set unit_deck [read_text $root/benches/resistor_unit.sp]
set units {}
foreach name {plain combined libsref} {
    set copy [expr {$name eq "plain" ? "header.spice" : "header_$name.spice"}]
    write_text unit_$name.sp [string map [list ".include header.spice" ".include $copy"] $unit_deck]
    set text [simulate unit_$name]
    if {[catch {resistor::unit_points $text} points]} {fail "unit_$name.sp: $points"}
    dict set units $name $points
    set sheet [figure $text sheet_ohm]
}
foreach reading {combined libsref} {
    if {[catch {resistor::check_unit [dict get $units plain] [dict get $units $reading] $reading $sheet} error]} {
        fail "unit check, $reading: $error"
    }
    if {$error > $unit_tolerance} {
        fail [format "a restored unit (%s) departs from the kit's polynomial by %.1f %% of its temperature term" $reading [expr {100 * $error}]]
    }
}

# -----------------------------------------------------------------------------
# Temperature coefficient
# -----------------------------------------------------------------------------
# The transistors run the tc bench's own deck, once for each reading, and
# the tc bench's box method judges them.

set results {}
foreach reading {combined libsref} {
    if {[catch {deck::from_bench $root/benches/tc.sp header_$reading.spice cells.spice} text]} {fail $text}
    write_text tc_$reading.sp $text
    simulate tc_$reading
    if {[catch {exec tclsh $root/scripts/box_tc.tcl tc_$reading.log} output]} {
        fail "box method, $reading: $output"
    }
    dict set results tc_${reading}_ppm [figure $output tc_ppm]
}

# -----------------------------------------------------------------------------
# Noise
# -----------------------------------------------------------------------------
# The output bench's own deck, with noisy bodies. Its resistor check must
# now read a lone unit at its thermal noise.

if {[catch {deck::from_bench $root/benches/output.sp header_noise.spice cells.spice} text]} {fail $text}
write_text noise.sp $text
set text [simulate noise]
set ratio [figure $text resistor_noise_ratio]
if {abs($ratio - 1) > $noise_tolerance} {
    fail "a lone unit with the restored body gives $ratio of its thermal noise"
}
dict set results noise_uv [figure $text noise_uv]
dict set results density_1k_nv [figure $text density_1k_nv]

dict for {name value} $results {puts "$name = $value"}
