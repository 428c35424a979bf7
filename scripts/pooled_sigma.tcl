#!/usr/bin/env tclsh
# =============================================================================
# pooled_sigma.tcl  spread of one row over several seed sets
# =============================================================================
#
# Usage: tclsh scripts/pooled_sigma.tcl ROW VALUES.csv ...
# Reads the samples of ROW from each signoff values.csv, one seed set a
# file, and prints each set's count, mean and sigma, then the pooled sigma
# of all samples about their common mean and the least and greatest set
# sigma. Exits non-zero on a missing, garbled or empty record.

proc fail {message} {
    puts stderr "pooled_sigma: $message"
    exit 1
}

proc mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

proc sigma {values} {
    set centre [mean $values]
    set sum 0.0
    foreach value $values {set sum [expr {$sum + ($value - $centre) ** 2}]}
    expr {sqrt($sum / ([llength $values] - 1))}
}

if {$argc < 2} {fail "usage: pooled_sigma.tcl ROW VALUES.csv ..."}
set row   [lindex $argv 0]
set paths [lrange $argv 1 end]

# -----------------------------------------------------------------------------
# Seed sets
# -----------------------------------------------------------------------------

set number {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}
set all  {}
set sets {}
foreach path $paths {
    if {![file readable $path]} {fail "cannot read $path"}
    set file [open $path]
    set lines [split [read $file] "\n"]
    close $file
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {fail "$path: not a values.csv header: [lindex $lines 0]"}
    set values {}
    foreach line [lrange $lines 1 end] {
        if {[string trim $line] eq ""} continue
        set fields [split $line ","]
        if {[llength $fields] != 5} {fail "$path: garbled line: $line"}
        if {[lindex $fields 0] ne $row} continue
        set value [lindex $fields 2]
        if {![regexp "^$number\$" $value]} {fail "$path: garbled value in: $line"}
        lappend values $value
    }
    if {[llength $values] < 2} {fail "$path: [llength $values] samples of $row, at least 2 are needed"}
    lappend sets [list $path [llength $values] [mean $values] [sigma $values]]
    lappend all {*}$values
}

# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

foreach set $sets {
    lassign $set path count centre spread
    puts [format "set %s: %d samples, mean %.6g, sigma %.4g" $path $count $centre $spread]
}
set spreads [lmap set $sets {lindex $set 3}]
puts [format "pooled_samples = %d" [llength $all]]
puts [format "pooled_mean = %.6g" [mean $all]]
puts [format "pooled_sigma = %.4g" [sigma $all]]
puts [format "least_set_sigma = %.4g" [tcl::mathfunc::min {*}$spreads]]
puts [format "greatest_set_sigma = %.4g" [tcl::mathfunc::max {*}$spreads]]
