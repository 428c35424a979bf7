#!/usr/bin/env tclsh
# =============================================================================
# loop_cases.tcl  writes the synthetic loop sweeps of tests/cases
# =============================================================================
#
# Usage: tclsh tests/cases/loop_cases.tcl (from the project root)
# Each sweep holds Tv = Ti = 2 T + 1, for which Middlebrook's combination
# gives back exactly T.

set folder [file dirname [file normalize [info script]]]

proc pole_product {freq poles} {
    set re 1.0
    set im 0.0
    foreach pole $poles {
        set b [expr {$freq / $pole}]
        lassign [list [expr {$re - $im * $b}] [expr {$im + $re * $b}]] re im
    }
    return [list $re $im]
}

proc write_sweep {name gain poles} {
    global folder
    set file [open $folder/$name w]
    for {set decade 0} {$decade <= 80} {incr decade} {
        set freq [expr {10 ** ($decade / 10.0)}]
        lassign [pole_product $freq $poles] den_re den_im
        set den [expr {$den_re * $den_re + $den_im * $den_im}]
        set t_re [expr {$gain * $den_re / $den}]
        set t_im [expr {-$gain * $den_im / $den}]
        set x_re [expr {2.0 * $t_re + 1.0}]
        set x_im [expr {2.0 * $t_im}]
        puts $file [format "%.9e %.9e %.9e %.9e %.9e %.9e" $freq $x_re $x_im $freq $x_re $x_im]
    }
    close $file
}

# gain, poles in Hz
write_sweep loop_two_pole.txt    1000.0 {200.0 300e3}
write_sweep loop_three_pole.txt  1000.0 {200.0 150e3 400e3}
write_sweep loop_inverted.txt   -1000.0 {200.0 300e3}
write_sweep loop_no_crossing.txt 1e9    {200.0}
