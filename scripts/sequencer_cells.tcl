#!/usr/bin/env tclsh
# =============================================================================
# sequencer_cells.tcl  sequencer synthesised into sky130_fd_sc_hd SPICE cells
# =============================================================================
#
# Usage: tclsh scripts/sequencer_cells.tcl RTL OUTPUT (from the project root)
# Leaves the Yosys script, log and netlist beside OUTPUT.

proc fail {message} {
    puts stderr "sequencer_cells: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {open $path} file]} {fail "cannot read $path"}
    set text [read $file]
    close $file
    return $text
}

# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------

if {[llength $argv] != 2} {fail "usage: tclsh scripts/sequencer_cells.tcl RTL OUTPUT"}
lassign $argv rtl output
set rtl    [file normalize $rtl]
set output [file normalize $output]
if {![file readable $rtl]} {fail "cannot read $rtl"}
if {![info exists env(PDK_ROOT)]} {fail "PDK_ROOT is not set"}

set top     readyref_sequencer
set kit     $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set liberty $kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set cells   $kit/spice/sky130_fd_sc_hd.spice
set folder  [file dirname $output]
set stem    [file rootname $output]

set ports   {VDD VSS CLK EN PGOOD KICK FAST READY}
set supply  {VPWR VDD VPB VDD VGND VSS VNB VSS}

foreach path [list $liberty $cells] {
    if {![file readable $path]} {fail "cannot read $path"}
}
file mkdir $folder
file delete -force $output

# -----------------------------------------------------------------------------
# Synthesis
# -----------------------------------------------------------------------------
# The low-power and probe cells are left out, as the OpenROAD flow does. A
# constant goes to a tie cell, and a port driven straight from another net
# gets a buffer, so every net of the netlist is a node of its own.

set avoid "-dont_use *lpflow* -dont_use *probe*"
set script [open $stem.ys w]
puts $script [join [list \
    "read_liberty -lib $liberty" \
    "read_slang $rtl --top $top" \
    "hierarchy -check -top $top" \
    "synth -top $top -flatten" \
    "dfflibmap -liberty $liberty $avoid" \
    "abc -liberty $liberty $avoid" \
    "opt_clean -purge" \
    "hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO" \
    "insbuf -buf sky130_fd_sc_hd__buf_1 A X" \
    "check -assert" \
    "stat" \
    "write_verilog -noattr -noexpr -nohex -nodec $stem.v"] "\n"]
close $script

file delete -force $stem.v
if {[catch {exec yosys -q -l $stem.log -s $stem.ys >& /dev/null}]} {
    foreach line [split [read_text $stem.log] "\n"] {
        if {[string match ERROR* $line]} {puts stderr $line}
    }
    fail "Yosys failed, see $stem.log"
}
if {![file exists $stem.v]} {fail "Yosys wrote no $stem.v"}

# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------
# Bus bits become plain nodes (count[0] is count_0).

proc node {name} {
    string map {[ _ ] ""} [string trimleft $name \\]
}

set text [read_text $stem.v]
if {[regexp -line {^\s*assign\s} $text]} {fail "$stem.v holds an assign, which has no cell"}

set instances {}
set pattern {(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\(([^;]*)\);}
foreach {- cell name body} [regexp -all -inline $pattern $text] {
    set pins {}
    foreach {- pin net} [regexp -all -inline {\.(\w+)\(([^()]*)\)} $body] {
        dict set pins $pin [node [string trim $net]]
    }
    lappend instances [list $cell [string trim $name \\] $pins]
}
if {[llength $instances] == 0} {fail "no sky130_fd_sc_hd cell in $stem.v"}

set seen {}
foreach {- high low wire} [regexp -all -inline -line {^\s*wire\s+(?:\[(\d+):(\d+)\]\s+)?(\S+);} $text] {
    set names [expr {$high eq "" ? [list $wire] : {}}]
    if {$high ne ""} {
        for {set bit $low} {$bit <= $high} {incr bit} {lappend names "$wire\[$bit\]"}
    }
    foreach name $names {
        set mapped [string tolower [node $name]]
        if {[dict exists $seen $mapped] && [dict get $seen $mapped] ne $name} {
            fail "nets [dict get $seen $mapped] and $name both become the node $mapped"
        }
        dict set seen $mapped $name
    }
}

# -----------------------------------------------------------------------------
# Port order of the kit's cells
# -----------------------------------------------------------------------------

set order {}
foreach line [split [string map [list "\n+" " "] [read_text $cells]] "\n"] {
    if {[regexp {^\.subckt\s+(sky130_fd_sc_hd__\w+)\s+(.*)$} $line -> cell pins]} {
        dict set order $cell [regexp -all -inline {\S+} $pins]
    }
}

# -----------------------------------------------------------------------------
# Subcircuit
# -----------------------------------------------------------------------------
# A flop is named after the net on its Q (xready for READY), so a bench can
# reach the inner nodes of a flop by name whatever Yosys called the cell.

set lines [list "* $top from [file tail $rtl], sky130_fd_sc_hd cells, made by sequencer_cells.tcl" \
               "" ".subckt $top $ports"]
set names {}
set ready_flop ""
foreach instance $instances {
    lassign $instance cell name pins
    if {![dict exists $order $cell]} {fail "$cell has no .subckt in $cells"}
    set element x[string tolower [node $name]]
    if {[string match sky130_fd_sc_hd__df* $cell] && [dict exists $pins Q]} {
        set element x[string tolower [dict get $pins Q]]
        if {[dict get $pins Q] eq "READY"} {set ready_flop $element}
    }
    if {$element in $names} {fail "two cells would be named $element"}
    lappend names $element

    set nodes {}
    foreach pin [dict get $order $cell] {
        if {[dict exists $supply $pin]} {
            lappend nodes [dict get $supply $pin]
        } elseif {[dict exists $pins $pin] && [dict get $pins $pin] ne ""} {
            lappend nodes [dict get $pins $pin]
        } elseif {$pin in {Q Q_N X Y HI LO}} {
            lappend nodes ${element}_[string tolower $pin]
        } else {
            fail "input $pin of $name ($cell) is not connected"
        }
    }
    lappend lines [format "%-12s %s %s" $element [join $nodes] $cell]
}
if {$ready_flop eq ""} {fail "no flop drives READY straight from its Q"}
lappend lines ".ends $top"

set file [open $output w]
puts $file [join $lines "\n"]
close $file
puts "sequencer_cells: [llength $instances] cells, READY from $ready_flop, in [file tail $output]"
