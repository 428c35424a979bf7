#!/usr/bin/env tclsh
# =============================================================================
# sequencer_test.tcl  known-answer tests of the sequencer figure reading
# =============================================================================
#
# Usage: tclsh tests/sequencer_test.tcl (from the project root)
# Ends with the line "N passed, N failed".

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases $root/tests/cases
source $root/tb/run_common.tcl

source $root/tests/report.tcl

# A figure read as its exact count
proc expect_figure {name log figure expected} {
    set status [catch {run_common::read_figures $log [list $figure]} result]
    set ok [expr {$status == 0 && $result eq [list $figure $expected]}]
    report $name $ok "expected $figure $expected, got '$result' (status $status)"
}

# A log that must be refused, saying why
proc expect_refusal {name log figures words} {
    set status [catch {run_common::read_figures $log $figures} result]
    set ok [expr {$status != 0 && [string match -nocase "*$words*" $result]}]
    report $name $ok "expected a refusal saying '$words', got status $status: $result"
}

# A run script that must fail and say why
proc expect_run_failure {name script arguments words} {
    global root
    set status [catch {exec tclsh $root/$script {*}$arguments 2>@1} output]
    set ok [expr {$status != 0 && [string match -nocase "*$words*" $output]}]
    report $name $ok "expected a failure saying '$words', got exit $status: $output"
}

# A subcircuit line of the synthesised cells
proc expect_cell_line {name path pattern} {
    set status [catch {read_case_file $path} text]
    set ok [expr {$status == 0 && [regexp -line -- $pattern $text]}]
    report $name $ok "expected a line matching '$pattern' in $path"
}

proc read_case_file {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# -----------------------------------------------------------------------------
# Figure lines
# -----------------------------------------------------------------------------

expect_figure  seq_pass          $cases/sequencer_pass.log           failures       0
expect_figure  seq_known_misses  $cases/sequencer_pass.log           known_misses   0
expect_figure  seq_failures      $cases/sequencer_failures.log       failures       3
expect_figure  reset_pass        $cases/sequencer_reset_pass.log     reset_unknowns 0
expect_figure  reset_unknowns    $cases/sequencer_reset_unknowns.log reset_unknowns 6

expect_refusal seq_missing       $cases/sequencer_missing.log        {failures known_misses} "no failures line"
expect_refusal seq_garbled       $cases/sequencer_garbled.log        {failures known_misses} "garbled"
expect_refusal seq_repeated      $cases/sequencer_repeated.log       {failures known_misses} "printed 2 times"
expect_refusal reset_garbled     $cases/sequencer_reset_garbled.log  {reset_unknowns}        "garbled"
expect_refusal seq_no_log        $cases/no_such_file.log             {failures}              "cannot read"

# -----------------------------------------------------------------------------
# Run scripts
# -----------------------------------------------------------------------------
# The broken source stops both builds within a second.

set scratch $root/build/tests/sequencer
expect_run_failure seq_no_rtl     tb/sequencer.tcl [list $cases/no_such_file.sv]                   "cannot read"
expect_run_failure seq_broken     tb/sequencer.tcl [list $cases/sequencer_broken.sv $scratch/seq] "build failed"
expect_run_failure reset_broken   tb/reset.tcl     [list $cases/sequencer_broken.sv $scratch/reset] "build failed"
expect_run_failure seq_arguments  tb/sequencer.tcl {one two three}                                 "usage"

# -----------------------------------------------------------------------------
# Synthesised cells
# -----------------------------------------------------------------------------
# The power-up bench forces the flop xready, so a READY that leaves through a
# gate must stop the script.

set cells_script scripts/sequencer_cells.tcl
set cells_out    $scratch/cells/readyref_sequencer.spice
expect_run_failure cells_no_rtl     $cells_script [list $cases/no_such_file.sv $cells_out]        "cannot read"
expect_run_failure cells_broken     $cells_script [list $cases/sequencer_broken.sv $cells_out]    "Yosys failed"
expect_run_failure cells_ready_gate $cells_script [list $cases/sequencer_ready_gated.sv $cells_out] "no flop drives READY"
expect_run_failure cells_arguments  $cells_script {one}                                          "usage"

if {[catch {exec tclsh $root/$cells_script $root/rtl/readyref_sequencer.sv $cells_out 2>@1} output]} {
    report cells_rtl 0 "the script failed on the RTL: $output"
} else {
    report cells_rtl 1 ""
    expect_cell_line cells_ports $cells_out {^\.subckt readyref_sequencer VDD VSS CLK EN PGOOD KICK FAST READY$}
    expect_cell_line cells_ready $cells_out {^xready\s+CLK \S+ reset_n VSS VSS VDD VDD READY sky130_fd_sc_hd__dfrtp_1$}
    expect_cell_line cells_reset $cells_out {^xreset_n\s+CLK reset_sync raw_reset_n VSS VSS VDD VDD reset_n sky130_fd_sc_hd__dfrtp_1$}
}

finish
