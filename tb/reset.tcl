#!/usr/bin/env tclsh
# =============================================================================
# reset.tcl  builds and runs the Icarus reset test of the sequencer
# =============================================================================
#
# Usage: tclsh tb/reset.tcl ?RTL? ?FOLDER? (from the project root)
# Prints "reset_unknowns = N". Builds in FOLDER, else in SIGNOFF_DIR, else in
# build/tb/reset.

source [file join [file dirname [file normalize [info script]]] run_common.tcl]
set run_common::bench reset
set tb $run_common::root/tb

lassign [run_common::arguments $argv] rtl folder
set iverilog [run_common::tool iverilog]

# vvp must come from the same installation as iverilog
set vvp [file join [file dirname $iverilog] vvp]
if {![file executable $vvp]} {run_common::fail "no vvp beside $iverilog"}

# -----------------------------------------------------------------------------
# Build
# -----------------------------------------------------------------------------

run_common::step "Icarus build" $folder/reset_build.log \
    $iverilog -g2012 -s readyref_sequencer_reset_tb -o $folder/reset.vvp \
    $tb/readyref_sequencer_reset_tb.sv $rtl

# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

run_common::step "simulation" $folder/reset_sim.log $vvp -n $folder/reset.vvp
run_common::report $folder/reset_sim.log {UNKNOWN outputs} {reset_unknowns}
