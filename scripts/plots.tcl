#!/usr/bin/env tclsh
# =============================================================================
# plots.tcl  datasheet plots from bench runs
# =============================================================================
#
# Usage: tclsh scripts/plots.tcl TYPICAL CORNERS MISMATCH DOC
# TYPICAL holds the tc, ramp and wake benches at tt, CORNERS the model,
# silicon and psrr benches at tt, ss_cold and ff_hot, and MISMATCH the dc bench with
# 100 samples at tt, each a folder that "signoff sim --out" filled. Writes
# the PNG files in DOC through gnuplot.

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

# Corner names hold underscores, so enhanced text is off.
proc gnuplot {script} {
    set script [string map {"set terminal pngcairo" "set terminal pngcairo noenhanced"} $script]
    if {[catch {exec gnuplot << $script} message]} {fail "gnuplot: $message"}
}

if {$argc != 4} {fail "usage: plots.tcl TYPICAL CORNERS MISMATCH DOC"}
lassign $argv typical corners mismatch doc
set names {tt ss_cold ff_hot}

# -----------------------------------------------------------------------------
# VREF against temperature, transistors and model
# -----------------------------------------------------------------------------
# The model bench writes each temperature with the transistors, the fitted
# model and the model with the kit's resistor temperature coefficient. The
# silicon bench's tc decks give the transistors with that coefficient
# restored, under each of the kit's two readings.

proc tc_points {path} {
    set points ""
    foreach line [split [read_file $path] "\n"] {
        if {[regexp {^\s*tc_point\s+(\S+)\s+(\S+)\s*$} $line -> celsius volts]} {
            append points "$celsius [expr {1e3 * $volts}]\n"
        }
    }
    if {[llength [split [string trim $points] "\n"]] < 7} {fail "fewer than 7 points in $path"}
    return $points
}

# gnuplot reads no inline data inside a multiplot, so each corner's points
# go in a datablock first.
set blocks ""
set panels ""
foreach corner $names {
    set points ""
    foreach line [split [read_file $corners/spec/model/$corner/fit.txt] "\n"] {
        if {[regexp {^\s*(\S+) C\s+transistors (\S+) V\s+model (\S+) V\s+silicon (\S+) V} $line -> celsius volts model silicon]} {
            append points "$celsius [expr {1e3 * $volts}] [expr {1e3 * $model}] [expr {1e3 * $silicon}]\n"
        }
    }
    if {[llength [split [string trim $points] "\n"]] < 7} {fail "fewer than 7 points in the model run at $corner"}
    append blocks "\$$corner << EOD\n${points}EOD\n"
    foreach reading {combined libsref} {
        append blocks "\$${corner}_$reading << EOD\n[tc_points $corners/spec/silicon/$corner/tc_$reading.log]EOD\n"
    }
    append panels "set title '$corner'
plot \$$corner using 1:2 with points pt 7 title 'transistors, ngspice', \\
     \$${corner}_combined using 1:2 with linespoints pt 5 title 'transistors, tc1 restored (combined)', \\
     \$${corner}_libsref using 1:2 with linespoints pt 9 title 'transistors, tc1 restored (device library)', \\
     \$$corner using 1:3 with lines lw 2 title 'model', \\
     \$$corner using 1:4 with lines dt 2 title 'model, tc1 restored (combined)'
"
}

gnuplot "set terminal pngcairo size 1050,420 font ',9'
set output '$doc/vref_temperature.png'
$blocks
set multiplot layout 1,3 title 'VREF against temperature (core extracted, model and silicon benches)'
set xlabel 'Temperature (C)'
set ylabel 'VREF (mV)'
set yrange \[742:755\]
set grid
set key bottom left font ',7'
$panels
unset multiplot
"

# -----------------------------------------------------------------------------
# Wake-up
# -----------------------------------------------------------------------------
# wrdata writes time and value for each vector: EN, KICK, FAST, READY, VREF,
# PGOOD and VO. The first EN rises at 20.2 us, after the supply has come up
# with EN low.

set wake $typical/spec/wake/tt/wake.txt
if {![file readable $wake]} {fail "cannot read $wake"}

gnuplot "set terminal pngcairo size 640,600 font ',9'
set output '$doc/wake.png'
set multiplot layout 2,1 title 'Wake-up from power-down, tt, 1.8 V (core extracted, wake bench)'
set xrange \[-2:18\]
set grid
set xlabel 'Time from EN (us)'
set key outside right
set yrange \[-0.5:10.5\]
set ytics ('EN' 8.75, 'KICK' 6.75, 'FAST' 4.75, 'PGOOD' 2.75, 'READY' 0.75)
set ylabel ''
plot '$wake' using ((\$1-20.2e-6)*1e6):(\$2/1.2+8) with lines title 'EN', \
     '' using ((\$1-20.2e-6)*1e6):(\$4/1.2+6) with lines title 'KICK', \
     '' using ((\$1-20.2e-6)*1e6):(\$6/1.2+4) with lines title 'FAST', \
     '' using ((\$1-20.2e-6)*1e6):(\$12/1.2+2) with lines title 'PGOOD', \
     '' using ((\$1-20.2e-6)*1e6):(\$8/1.2) with lines title 'READY'
set ytics auto
set yrange \[0:1800\]
set ylabel 'mV'
plot '$wake' using ((\$1-20.2e-6)*1e6):(\$10*1e3) with lines lw 2 title 'VREF', \
     '' using ((\$1-20.2e-6)*1e6):(\$14*1e3) with lines title 'VO'
unset multiplot
"

# -----------------------------------------------------------------------------
# Supply rejection
# -----------------------------------------------------------------------------

set curves {}
foreach corner $names {
    set path $corners/spec/psrr/$corner/psrr.txt
    if {![file readable $path]} {fail "cannot read $path"}
    lappend curves "'$path' using 1:(-\$2) with lines lw 2 title '$corner'"
}

gnuplot "set terminal pngcairo size 640,400 font ',10'
set output '$doc/psrr.png'
set title 'Supply rejection at VREF, 10 pF load (core extracted, psrr bench)'
set logscale x
set xlabel 'Frequency (Hz)'
set ylabel 'PSRR (dB)'
set grid
plot [join $curves ", "]
"

# -----------------------------------------------------------------------------
# Mismatch
# -----------------------------------------------------------------------------

set samples {}
foreach log [glob -nocomplain $mismatch/spec/dc/tt_sample_*/run.log] {
    if {[regexp -line {^vref_mv\s*=\s*(\S+)} [read_file $log] -> value]} {lappend samples $value}
}
if {[llength $samples] < 100} {fail "[llength $samples] mismatch samples under $mismatch, not 100"}
set mean [expr {[tcl::mathop::+ {*}$samples] / [llength $samples]}]
set squares 0.0
foreach value $samples {set squares [expr {$squares + ($value - $mean) ** 2}]}
set sigma [expr {sqrt($squares / ([llength $samples] - 1))}]

gnuplot "set terminal pngcairo size 640,400 font ',10'
set output '$doc/mismatch.png'
set title [format {'VREF under mismatch, tt, 100 samples: mean %.2f mV, sigma %.2f mV (dc bench)'} $mean $sigma]
set xlabel 'VREF (mV)'
set ylabel 'Samples'
set grid
set boxwidth 1.0
set style fill solid 0.5
bin(x) = floor(x) + 0.5
plot '-' using (bin(\$1)):(1.0) smooth frequency with boxes notitle
[join $samples "\n"]
e
"

# -----------------------------------------------------------------------------
# VREF during supply ramps
# -----------------------------------------------------------------------------
# wrdata writes time and value for each vector, so columns 1, 2 and 4.

set fast [glob -nocomplain $typical/spec/ramp/tt*1e-06*/ramp.txt]
set slow [glob -nocomplain $typical/spec/ramp/tt*0.001*/ramp.txt]
if {[llength $fast] != 1 || [llength $slow] != 1} {fail "ramp.txt of both ramps not found under $typical/spec/ramp"}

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

puts [format "plots: %d mismatch samples, mean %.3f mV, sigma %.3f mV" [llength $samples] $mean $sigma]
