#!/usr/bin/env tclsh
# =============================================================================
# sequencer.tcl  builds and runs the Verilator sequencer testbench
# =============================================================================
#
# Usage: tclsh tb/sequencer.tcl ?RTL? ?FOLDER? (from the project root)
# Prints "failures = N" and "known_misses = N". Builds in FOLDER, else in
# SIGNOFF_DIR, else in build/tb/sequencer.

source [file join [file dirname [file normalize [info script]]] run_common.tcl]
set run_common::bench sequencer
set tb $run_common::root/tb

lassign [run_common::arguments $argv] rtl folder
set verilator [run_common::tool verilator]
set objects   $folder/sequencer_obj

# -----------------------------------------------------------------------------
# Build
# -----------------------------------------------------------------------------
# Delays held in variables draw ZERODLY warnings, which say nothing here.

file delete -force $objects
run_common::step "Verilator build" $folder/sequencer_build.log \
    $verilator --binary --timing -j 2 --timescale 1ns/1ps -Wno-ZERODLY \
    --top-module readyref_sequencer_tb --Mdir $objects -o readyref_sequencer_tb \
    $tb/readyref_reference_model.sv $tb/readyref_sequencer_tb.sv $rtl

# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

run_common::step "simulation" $folder/sequencer_sim.log \
    $objects/readyref_sequencer_tb +verilator+seed+1 +verilator+rand+reset+0
run_common::report $folder/sequencer_sim.log {FAIL MISS worst} {failures known_misses}
