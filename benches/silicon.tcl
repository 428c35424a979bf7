#!/usr/bin/env tclsh
# =============================================================================
# silicon.tcl  temperature coefficient and noise with the kit's body restored
# =============================================================================
#
# Usage: tclsh benches/silicon.tcl (a command bench of signoff)
# Prints "tc_combined_ppm = N", "tc_libsref_ppm = N", "noise_uv = N",
# "density_1k_nv = N" and "kit_unit_error_pct = N". Every other line goes to
# the logs in SIGNOFF_DIR.

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/scripts/deck.tcl
source $root/scripts/resistor_models.tcl

proc fail {message} {
    puts stderr "silicon: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {fail "$name is not set"}
}
cd $env(SIGNOFF_DIR)

# -----------------------------------------------------------------------------
# Check limits
# -----------------------------------------------------------------------------
# A restored unit must follow the kit's polynomial within 2 % of its
# temperature term, and the noisy unit must give its thermal noise within
# 2 %, so a kit file that the restoration misreads fails here.
#
# The libsref unit must also give the ratios R(T)/R(25) of a unit run
# through ngspice's own library within 3 % of the temperature term. The
# heads of the two libraries part them by 0.4 to 1.2 % at the three resistor
# corners, and a tc1 scaled with the corner departs by about 12 % at the
# high and low ones.

set unit_tolerance  0.02
set kit_tolerance   0.03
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

file copy -force $root/benches/resistor_sheet.sp sheet.sp
set sheet [figure [simulate sheet] sheet_ohm]

set unit_deck [read_text $root/benches/resistor_unit.sp]
set units {}
foreach name {plain combined libsref} {
    set copy [expr {$name eq "plain" ? "header.spice" : "header_$name.spice"}]
    write_text unit_$name.sp [string map [list ".include header.spice" ".include $copy"] $unit_deck]
    if {[catch {resistor::unit_points [simulate unit_$name]} points]} {fail "unit_$name.sp: $points"}
    dict set units $name $points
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
# Kit comparison
# -----------------------------------------------------------------------------
# The same unit deck through ngspice's own library, at the section that
# matches the corner's resistor parameter file

set kit_library $env(PDK_ROOT)/$resistor::kit_library
if {![file readable $kit_library]} {fail "cannot read $kit_library"}
if {[catch {resistor::kit_section $header} section]} {fail $section}
write_text header_kit.spice ".lib $kit_library $section\n"
write_text unit_kit.sp [string map [list ".include header.spice" ".include header_kit.spice"] $unit_deck]
if {[catch {resistor::unit_points [simulate unit_kit]} points]} {fail "unit_kit.sp: $points"}
dict set units kit $points

if {[catch {resistor::compare_kit [dict get $units kit] [dict get $units libsref]} error]} {
    fail "kit comparison: $error"
}

# Ratios of both units
set kit_ratios      [resistor::ratios [dict get $units kit]]
set restored_ratios [resistor::ratios [dict get $units libsref]]
set lines [list "section $section of [file tail $kit_library]" [format "%8s  %10s  %10s" temp kit libsref]]
dict for {temp ratio} $kit_ratios {
    lappend lines [format "%8.1f  %10.6f  %10.6f" $temp $ratio [dict get $restored_ratios $temp]]
}
write_text kit_ratios.txt "[join $lines "\n"]\n"

if {$error > $kit_tolerance} {
    fail [format "the restored libsref unit departs from section %s of ngspice's library by %.1f %% of its temperature term" $section [expr {100 * $error}]]
}
set kit_error [format %.2f [expr {100 * $error}]]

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
dict set results kit_unit_error_pct $kit_error

dict for {name value} $results {puts "$name = $value"}
