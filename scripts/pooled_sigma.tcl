#!/usr/bin/env tclsh
# =============================================================================
# pooled_sigma.tcl  spread of one figure over several seed sets
# =============================================================================
#
# Usage: tclsh scripts/pooled_sigma.tcl FIGURE SET ...
# Each SET is a folder of sample runs, one seed set of a bench run by
# signoff sim (spec/BENCH), whose SAMPLE/run.log print FIGURE once. Prints
# each set's count, mean and sigma, then the pooled sigma of all samples
# about their common mean and the least and greatest set sigma. Exits
# non-zero on a missing, garbled or empty record.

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

if {$argc < 2} {fail "usage: pooled_sigma.tcl FIGURE SET ..."}
set figure  [lindex $argv 0]
set folders [lrange $argv 1 end]

# -----------------------------------------------------------------------------
# Seed sets
# -----------------------------------------------------------------------------

set number {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}
set all  {}
set sets {}
foreach folder $folders {
    if {![file isdirectory $folder]} {fail "no folder $folder"}
    set values {}
    foreach path [lsort [glob -nocomplain -directory $folder */run.log]] {
        set file [open $path]
        set text [read $file]
        close $file
        set lines [regexp -all -inline -line "^$figure\\s*=.*\$" $text]
        if {[llength $lines] != 1} {fail "$path: [llength $lines] lines of $figure, not 1"}
        if {![regexp "^$figure\\s*=\\s*($number)\\s*\$" [lindex $lines 0] -> value]} {
            fail "$path: garbled line: [lindex $lines 0]"
        }
        lappend values $value
    }
    if {[llength $values] < 2} {fail "$folder: [llength $values] samples, at least 2 are needed"}
    lappend sets [list $folder [llength $values] [mean $values] [sigma $values]]
    lappend all {*}$values
}

# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

foreach set $sets {
    lassign $set folder count centre spread
    puts [format "set %s: %d samples, mean %.6g, sigma %.4g" $folder $count $centre $spread]
}
set spreads [lmap set $sets {lindex $set 3}]
puts [format "pooled_samples = %d" [llength $all]]
puts [format "pooled_mean = %.6g" [mean $all]]
puts [format "pooled_sigma = %.4g" [sigma $all]]
puts [format "least_set_sigma = %.4g" [tcl::mathfunc::min {*}$spreads]]
puts [format "greatest_set_sigma = %.4g" [tcl::mathfunc::max {*}$spreads]]
