# =============================================================================
# resistor_models.tcl  kit resistor models with the body coefficient restored
# =============================================================================

namespace eval resistor {
    variable tnom_spice  27.0
    variable tc2         2.7e-6
    variable sheet_param sw_sky130_fd_pr__res_xhigh_po_rs
    variable kit_library sky130A/libs.tech/ngspice/sky130.lib.spice
    variable number      {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}

    # tc1 of the res_xhigh_po body against its sheet resistance SHEET
    # (Ohm per square), and the temperature about which it holds. The
    # combined library puts it on the body's .model card about 25 C. The
    # device library (libs.ref) writes a fixed one on the body element and
    # comments out its tnom line, so it holds about ngspice's 27 C at every
    # corner.
    variable tc1_formula
    array set tc1_formula {
        combined {-1.47e-3 - 5e-7 * SHEET}
        libsref  {-1.47e-3}
    }
    variable tnom
    array set tnom {
        combined 25.0
        libsref  27.0
    }

    # Sections of ngspice's own library for the combined library's resistor
    # parameter files
    variable kit_sections
    array set kit_sections {
        parameters_res_nom.spice  tt
        parameters_res_high.spice hh
        parameters_res_low.spice  ll
    }
}

# tc1 and tc2 of the body for READING at sheet resistance SHEET
proc resistor::coefficients {reading sheet} {
    variable tc1_formula
    variable tc2
    variable number
    if {![info exists tc1_formula($reading)]} {error "unknown reading '$reading'"}
    if {![regexp "^$number\$" $sheet] || $sheet <= 0} {error "sheet resistance '$sheet' is not a positive number"}
    return [list [expr [string map [list SHEET $sheet] $tc1_formula($reading)]] $tc2]
}

# The kit's polynomial about the reading's tnom, 1 + a dt + b dt^2, written
# about ngspice's tnom as SCALE (1 + tc1 dt' + tc2 dt'^2). SCALE, tc1 and tc2
# are returned as SPICE expressions in the sheet resistance parameter of the
# kit's models.
proc resistor::expansion {reading} {
    variable tc1_formula
    variable tc2
    variable tnom
    variable tnom_spice
    variable sheet_param
    if {![info exists tc1_formula($reading)]} {error "unknown reading '$reading'"}
    set shift [expr {$tnom_spice - $tnom($reading)}]
    set a     "([string map [list SHEET $sheet_param] $tc1_formula($reading)])"
    set b     $tc2
    if {$shift == 0} {return [list 1 $a $b]}
    set scale "(1+$a*$shift+$b*$shift*$shift)"
    return [list $scale "($a+2*$b*$shift)/$scale" "$b/$scale"]
}

# -----------------------------------------------------------------------------
# Restored model text
# -----------------------------------------------------------------------------
# ngspice turns the body, a voltage-dependent expression, into a behavioural
# element that drops the tc1 and tc2 of its .model card, and it makes no
# noise. It does apply coefficients written on the element itself, about its
# own tnom of 27 C, so the combined library's polynomial about 25 C is
# expanded about 27 C, with the value at 27 C folded into the expression.
# The device library's polynomial already holds about 27 C.
#
# BODY behavioural keeps the kit's voltage dependence. BODY linear writes
# the body as a plain resistor at its zero-bias value, which ngspice gives
# thermal noise. Both voltage factors of the kit's expression are 1 there.

proc resistor::restore {text reading body} {
    variable tc1_formula
    if {![info exists tc1_formula($reading)]} {error "unknown reading '$reading'"}
    if {$body ni {behavioural linear}} {error "unknown body '$body'"}

    # the subcircuit of the unit
    set starts [regexp -all -indices -inline -line {^\.subckt\s+sky130_fd_pr__res_xhigh_po\s+r0\s+r1\s+sub\M.*$} $text]
    if {[llength $starts] != 1} {
        error "[llength $starts] subcircuits sky130_fd_pr__res_xhigh_po in the models, not 1"
    }
    set start [lindex $starts 0 0]
    set end [string first ".ends sky130_fd_pr__res_xhigh_po" $text $start]
    if {$end < 0} {error "sky130_fd_pr__res_xhigh_po has no .ends"}
    set block [string range $text $start [expr {$end - 1}]]

    # the body element and its continuation lines
    set lines [split $block "\n"]
    set first [lsearch -all -regexp $lines {^rbody\s}]
    if {[llength $first] != 1} {error "[llength $first] body elements in sky130_fd_pr__res_xhigh_po, not 1"}
    set first [lindex $first 0]
    set last $first
    while {$last + 1 < [llength $lines] && [string match "+*" [lindex $lines [expr {$last + 1}]]]} {
        incr last
    }
    set statement [lindex $lines $first]
    foreach line [lrange $lines [expr {$first + 1}] $last] {
        append statement " " [string range $line 1 end]
    }
    if {![regexp {^rbody\s+t1\s+t2\s+resbody\s+r\s*=\s*\{\s*(rbody\s*\*.*\S)\s*\}\s*$} $statement -> expression]} {
        error "body element not in the expected form: $statement"
    }

    lassign [expansion $reading] scale tc1 tc2
    set value [expr {$body eq "linear" ? "rbody" : "($expression)"}]
    set element "rbody t1 t2 r = {$scale*$value} tc1 = {$tc1} tc2 = {$tc2}"

    set lines [lreplace $lines $first $last $element]
    return [string replace $text $start [expr {$end - 1}] [join $lines "\n"]]
}

# -----------------------------------------------------------------------------
# Unit check
# -----------------------------------------------------------------------------
# PLAIN and RESTORED map temperatures to one unit's resistance with the
# kit's models and with a restored copy. Their difference is the body's
# temperature term, R (tc1 dt + tc2 dt^2) with dt from the reading's tnom,
# because the heads are the same in both. Returns the largest error of that
# term at the points more than 20 C from that tnom, as a fraction of the
# expected term.

proc resistor::check_unit {plain restored reading sheet} {
    variable tnom
    lassign [coefficients $reading $sheet] tc1 tc2
    set worst  0.0
    set points 0
    dict for {temp ohm} $plain {
        if {![dict exists $restored $temp]} {error "no restored value at $temp C"}
        set dt [expr {$temp - $tnom($reading)}]
        if {abs($dt) < 20} continue
        set expected [expr {$tc1 * $dt + $tc2 * $dt * $dt}]
        set measured [expr {([dict get $restored $temp] - $ohm) / $ohm}]
        set worst [expr {max($worst, abs($measured - $expected) / abs($expected))}]
        incr points
    }
    if {$points < 2} {error "$points unit points more than 20 C from $tnom($reading) C, at least 2 are needed"}
    return $worst
}

# Records "unit_point TEMP OHM" from an ngspice log, as a dict
proc resistor::unit_points {text} {
    variable number
    set points [dict create]
    foreach line [split $text "\n"] {
        if {![regexp {^\s*unit_point\s} $line]} continue
        if {![regexp "^\\s*unit_point\\s+($number)\\s+($number)\\s*\$" $line -> temp ohm] || $ohm <= 0} {
            error "garbled line: $line"
        }
        set temp [expr {double($temp)}]
        if {[dict exists $points $temp]} {error "unit point at $temp C twice"}
        dict set points $temp $ohm
    }
    if {[dict size $points] == 0} {error "no unit_point records"}
    return $points
}

# -----------------------------------------------------------------------------
# Kit comparison
# -----------------------------------------------------------------------------
# ngspice's own library loads the device library's unit with the
# coefficients that the element carries, so a lone unit run through it gives
# known ratios R(T)/R(25) for the libsref reading. The heads of the two
# libraries differ, so the ratios agree only to a small share of the
# temperature term.

# Section of ngspice's library for the resistor parameter file of HEADER
proc resistor::kit_section {header} {
    variable kit_sections
    set files [regexp -all -inline -line {^\.include\s+\S*/(parameters_res_\w+\.spice)\s*$} $header]
    if {[llength $files] != 2} {
        error "the header includes [expr {[llength $files] / 2}] resistor parameter files, not 1"
    }
    set name [lindex $files 1]
    if {![info exists kit_sections($name)]} {error "no section of ngspice's library for $name"}
    return $kit_sections($name)
}

# R(T)/R(25) of each unit point
proc resistor::ratios {points} {
    if {![dict exists $points 25.0]} {error "no unit point at 25 C"}
    set reference [dict get $points 25.0]
    set ratios [dict create]
    dict for {temp ohm} $points {dict set ratios $temp [expr {$ohm / $reference}]}
    return $ratios
}

# Largest departure of RESTORED's ratios from KIT's at the points more than
# 20 C from 25 C, as a fraction of the kit's temperature term there
proc resistor::compare_kit {kit restored} {
    set kit      [ratios $kit]
    set restored [ratios $restored]
    set worst  0.0
    set points 0
    dict for {temp ratio} $kit {
        if {![dict exists $restored $temp]} {error "no restored value at $temp C"}
        if {abs($temp - 25.0) < 20} continue
        set term [expr {$ratio - 1}]
        if {$term == 0} {error "the kit unit has no temperature term at $temp C"}
        set worst [expr {max($worst, abs([dict get $restored $temp] - $ratio) / abs($term))}]
        incr points
    }
    if {$points < 2} {error "$points kit points more than 20 C from 25 C, at least 2 are needed"}
    return $worst
}
