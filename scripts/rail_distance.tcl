#!/usr/bin/env tclsh
# =============================================================================
# rail_distance.tcl  largest distance of a node from a rail
# =============================================================================
#
# Usage: tclsh scripts/rail_distance.tcl RAWFILE SUPPLY PREFIX

proc fail {message} {
    puts stderr "rail_distance: $message"
    exit 1
}

# Tcl's own test takes nan, inf and hexadecimal as numbers.
proc is_number {word} {
    expr {[regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $word] && abs($word) < Inf}
}

# v(name) in an ngspice rawfile, a bare name in others
proc node_name {variable} {
    if {[regexp {^[vV]\((.*)\)$} $variable -> name]} {return $name}
    return $variable
}

# -----------------------------------------------------------------------------
# Arguments
# -----------------------------------------------------------------------------

if {$argc != 3} {fail "usage: rail_distance.tcl RAWFILE SUPPLY PREFIX"}
lassign $argv path supply prefix
set supply [node_name $supply]
if {$prefix eq ""} {fail "the instance prefix is empty"}
if {![file readable $path]} {fail "cannot read $path"}

set file [open $path]
set lines [split [read $file] "\n"]
close $file
if {[string trim [join $lines ""]] eq ""} {fail "$path is empty"}

# -----------------------------------------------------------------------------
# Header
# -----------------------------------------------------------------------------

set header {}
set row 0
while {$row < [llength $lines]} {
    set line [string trim [lindex $lines $row]]
    incr row
    if {$line eq "Variables:"} break
    if {[string match "Binary:*" $line]} {fail "$path is a binary rawfile; write it after set filetype=ascii"}
    if {![regexp {^([^:]+):\s*(.*)$} $line -> key value]} {fail "garbled header line in $path: $line"}
    dict set header [string tolower $key] $value
}
foreach key {plotname flags {no. variables} {no. points}} {
    if {![dict exists $header $key]} {fail "garbled rawfile $path: no '$key' line before Variables"}
}
if {[string tolower [dict get $header flags]] ne "real"} {
    fail "$path holds [dict get $header flags] values; only real ones are read"
}
set count [dict get $header {no. variables}]
set points [dict get $header {no. points}]
if {![string is integer -strict $count] || $count < 1 || ![string is integer -strict $points] || $points < 1} {
    fail "garbled rawfile $path: $count variables and $points points"
}

# -----------------------------------------------------------------------------
# Variables
# -----------------------------------------------------------------------------

set names {}
set kinds {}
for {set index 0} {$index < $count} {incr index} {
    set words [regexp -all -inline {\S+} [lindex $lines $row]]
    incr row
    if {[llength $words] < 3 || [lindex $words 0] ne $index} {
        fail "garbled rawfile $path: variable $index of $count reads '[join $words]'"
    }
    lappend names [node_name [lindex $words 1]]
    lappend kinds [string tolower [lindex $words 2]]
}
if {[string trim [lindex $lines $row]] ne "Values:"} {
    fail "garbled rawfile $path: no Values line after $count variables"
}
incr row

# -----------------------------------------------------------------------------
# Values of the last point
# -----------------------------------------------------------------------------
# Each point is its index and then one number for each variable. A second
# plot after the first is refused, because which one to judge is unclear.

set tokens [regexp -all -inline {\S+} [join [lrange $lines $row end] " "]]
if {[lsearch -glob $tokens "*:"] >= 0} {fail "$path holds more than one plot"}
if {[llength $tokens] != $points * ($count + 1)} {
    fail "garbled rawfile $path: [llength $tokens] numbers where $points points of $count variables need [expr {$points * ($count + 1)}]"
}
for {set point 0} {$point < $points} {incr point} {
    set start [expr {$point * ($count + 1)}]
    if {[lindex $tokens $start] ne $point} {fail "garbled rawfile $path: point $point is numbered '[lindex $tokens $start]'"}
    foreach value [lrange $tokens [expr {$start + 1}] [expr {$start + $count}]] {
        if {![is_number $value]} {fail "garbled rawfile $path: '$value' is not a finite number"}
    }
}
set values [lrange $tokens end-[expr {$count - 1}] end]

# -----------------------------------------------------------------------------
# Supply and distances
# -----------------------------------------------------------------------------
# The distance is taken as a magnitude, so a node driven beyond a rail
# counts as far from it rather than as closer than the rail itself.

set vdd ""
foreach name $names kind $kinds value $values {
    if {$kind eq "voltage" && [string equal -nocase $name $supply]} {set vdd $value}
}
if {$vdd eq ""} {fail "no voltage of the supply node $supply in $path"}
if {$vdd <= 0} {fail "the supply node $supply is at $vdd V, so no rail is defined"}

set nodes 0
set worst ""
foreach name $names kind $kinds value $values {
    if {$kind ne "voltage"} continue
    if {![string equal -nocase -length [string length $prefix] $prefix $name]} continue
    incr nodes
    set distance [expr {min(abs($value), abs($vdd - $value))}]
    if {$worst eq "" || $distance > $worst} {
        set worst $distance
        set worst_name $name
        set worst_value $value
    }
}
if {$nodes == 0} {fail "no node voltage under $prefix in $path"}

set rail [expr {abs($worst_value) <= abs($vdd - $worst_value) ? "VSS" : "VDD"}]
puts [format "float_mv = %.4g" [expr {1000.0 * $worst}]]
puts [format "worst of %d nodes: %s at %.4f V, nearer %s, supply %.4f V" $nodes $worst_name $worst_value $rail $vdd]
