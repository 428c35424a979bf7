#!/usr/bin/env tclsh
# =============================================================================
# plots.tcl  datasheet plots from the tc and ramp bench runs
# =============================================================================
#
# Usage: tclsh scripts/plots.tcl RUNS DOC
# RUNS is the folder that "signoff sim --out" filled with the tc and ramp
# benches at tt. Writes DOC/vref_temperature.png and DOC/vref_ramp.png
# through gnuplot.

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

proc read_file {path} {
    if {![file readable $path]} {fail "cannot read $path"}
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

proc gnuplot {script} {
    if {[catch {exec gnuplot << $script} message]} {fail "gnuplot: $message"}
}

if {$argc != 2} {fail "usage: plots.tcl RUNS DOC"}
lassign $argv runs doc

# -----------------------------------------------------------------------------
# VREF against temperature
# -----------------------------------------------------------------------------

set points {}
foreach line [split [read_file $runs/spec/tc/tt/run.log] "\n"] {
    if {[regexp {^tc_point\s+(\S+)\s+(\S+)\s*$} $line -> celsius volts]} {
        append points "$celsius [expr {1000.0 * $volts}]\n"
    }
}
if {[llength [split [string trim $points] "\n"]] < 7} {fail "fewer than 7 tc points in $runs/spec/tc/tt/run.log"}

gnuplot "set terminal pngcairo size 640,400 font ',10'
set output '$doc/vref_temperature.png'
set title 'VREF against temperature, tt, 1.8 V (core extracted, tc bench)'
set xlabel 'Temperature (C)'
set ylabel 'VREF (mV)'
set grid
plot '-' using 1:2 with linespoints pt 7 notitle
$points
e
"

# -----------------------------------------------------------------------------
# VREF during supply ramps
# -----------------------------------------------------------------------------
# wrdata writes time and value for each vector, so columns 1, 2 and 4.

set fast [glob -nocomplain $runs/spec/ramp/tt*1e-06*/ramp.txt]
set slow [glob -nocomplain $runs/spec/ramp/tt*0.001*/ramp.txt]
if {[llength $fast] != 1 || [llength $slow] != 1} {fail "ramp.txt of both ramps not found under $runs/spec/ramp"}

gnuplot "set terminal pngcairo size 640,480 font ',10'
set output '$doc/vref_ramp.png'
set multiplot layout 2,1 title 'Start-up from a supply ramp, tt, KICK and FAST low (core extracted, ramp bench)'
set xlabel 'Time (us)'
set ylabel 'Volts'
set yrange \[-0.1:2.1\]
set grid
set key bottom right
set title '1 us ramp'
plot '[lindex $fast 0]' using (\$1*1e6):2 with lines title 'VDD', '' using (\$1*1e6):4 with lines title 'VREF'
set title '1 ms ramp'
plot '[lindex $slow 0]' using (\$1*1e6):2 with lines title 'VDD', '' using (\$1*1e6):4 with lines title 'VREF'
unset multiplot
"
