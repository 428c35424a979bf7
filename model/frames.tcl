#!/usr/bin/env tclsh
# =============================================================================
# frames.tcl  wake-up record of the model over many frames
# =============================================================================
#
# Usage: tclsh model/frames.tcl FIT OUT
# FIT is a run folder of the model bench (fit.spice, readyref.osdi, header
# and cells). Runs model/frames.sp in OUT, writes OUT/frames.csv and prints
# the count of frames, the longest EN to READY and the largest VREF error
# when READY rises.

namespace eval frames {
    variable threshold 0.9
}

proc frames::fail {message} {
    error "frames: $message"
}

# -----------------------------------------------------------------------------
# Waveform
# -----------------------------------------------------------------------------
# wrdata writes time and value for each vector: t EN t READY t VREF.

proc frames::read_waveform {path} {
    if {![file readable $path]} {fail "cannot read $path"}
    set file [open $path]
    set samples {}
    while {[gets $file line] >= 0} {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} continue
        if {[llength $words] != 6} {close $file; fail "garbled line: $line"}
        foreach word $words {
            if {![string is double -strict $word]} {close $file; fail "garbled line: $line"}
        }
        lassign $words time en time_ready ready time_vref vref
        lappend samples [list $time $en $ready $vref]
    }
    close $file
    if {[llength $samples] < 2} {fail "no waveform in $path"}
    return $samples
}

# Crossing time of a rising edge between two samples
proc frames::crossing {before after column} {
    variable threshold
    set t0 [lindex $before 0]
    set t1 [lindex $after 0]
    set v0 [lindex $before $column]
    set v1 [lindex $after $column]
    if {$t1 <= $t0} {return $t1}
    return [expr {$t0 + ($threshold - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
}

# -----------------------------------------------------------------------------
# Frames
# -----------------------------------------------------------------------------
# A frame runs from one EN rise to the next. READY must rise once in it,
# VREF is read where it does, and the final VREF is the mean of the last
# quarter before EN falls. A frame whose READY never rises is a failure of
# the record, not a figure.

proc frames::measure {samples} {
    variable threshold
    set result {}
    set en_rise ""
    set ready_rise ""
    set vref_ready ""
    set settled {}
    set previous [lindex $samples 0]
    foreach sample [lrange $samples 1 end] {
        lassign $previous t0 en0 ready0 vref0
        lassign $sample   t1 en1 ready1 vref1
        if {$en0 < $threshold && $en1 >= $threshold} {
            set en_rise [crossing $previous $sample 1]
            set ready_rise ""
            set settled {}
        }
        if {$en_rise ne "" && $ready0 < $threshold && $ready1 >= $threshold} {
            set ready_rise [crossing $previous $sample 2]
            set vref_ready $vref1
            if {$t1 > $t0} {
                set vref_ready [expr {$vref0 + ($ready_rise - $t0) / ($t1 - $t0) * ($vref1 - $vref0)}]
            }
        }
        if {$en_rise ne "" && $en1 >= $threshold} {lappend settled [list $t1 $vref1]}
        if {$en_rise ne "" && $en0 >= $threshold && $en1 < $threshold} {
            if {$ready_rise eq ""} {fail "READY never rose in the frame from [format %.6g $en_rise] s"}
            set end [lindex $settled end 0]
            set start [expr {$end - 0.25 * ($end - $en_rise)}]
            set sum 0.0
            set count 0
            foreach point $settled {
                if {[lindex $point 0] >= $start} {
                    set sum [expr {$sum + [lindex $point 1]}]
                    incr count
                }
            }
            set final [expr {$sum / $count}]
            lappend result [list [expr {1e6 * ($ready_rise - $en_rise)}] \
                [expr {100.0 * abs($vref_ready - $final) / $final}] $final]
            set en_rise ""
        }
        set previous $sample
    }
    if {[llength $result] == 0} {fail "no complete frame"}
    return $result
}

# Largest of one column over the frames
proc frames::worst {frames column} {
    set largest ""
    foreach frame $frames {
        set value [lindex $frame $column]
        if {$largest eq "" || $value > $largest} {set largest $value}
    }
    return $largest
}

# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

proc frames::run {fit out} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    file mkdir $out
    foreach name {header.spice cells.spice fit.spice readyref.osdi} {
        if {![file readable $fit/$name]} {fail "cannot read $fit/$name; run the model bench first"}
        file copy -force $fit/$name $out/$name
    }
    set file [open $root/spice/readyref.spice]
    set macro [string map [list {$ROOT} $root] [read $file]]
    close $file
    set file [open $out/readyref.spice w]
    puts -nonewline $file $macro
    close $file
    file copy -force $root/model/frames.sp $out/frames.sp

    if {[catch {exec sh -c "cd '$out' && ngspice -b frames.sp > frames.log 2>&1"} message]} {
        fail "ngspice failed, see $out/frames.log: $message"
    }
    set frames [measure [read_waveform $out/frames.txt]]

    set file [open $out/frames.csv w]
    puts $file "frame,ready_us,error_pct,vref_v"
    set number 0
    foreach frame $frames {
        incr number
        puts $file [join [list $number {*}[lmap value $frame {format %.6g $value}]] ,]
    }
    close $file
    return $frames
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc != 2} {
        puts stderr "usage: tclsh model/frames.tcl FIT OUT"
        exit 1
    }
    if {[catch {frames::run {*}$argv} frames]} {
        puts stderr $frames
        exit 1
    }
    puts "frames = [llength $frames]"
    puts [format "worst_ready_us = %.4g" [frames::worst $frames 0]]
    puts [format "worst_error_pct = %.4g" [frames::worst $frames 1]]
}
