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
    set status [catch {exec tclsh $root/tb/$script {*}$arguments 2>@1} output]
    set ok [expr {$status != 0 && [string match -nocase "*$words*" $output]}]
    report $name $ok "expected a failure saying '$words', got exit $status: $output"
}

# -----------------------------------------------------------------------------
# Figure lines
# -----------------------------------------------------------------------------

expect_figure  seq_pass          $cases/sequencer_pass.log           failures       0
expect_figure  seq_known_misses  $cases/sequencer_pass.log           known_misses   1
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
expect_run_failure seq_no_rtl     sequencer.tcl [list $cases/no_such_file.sv]                   "cannot read"
expect_run_failure seq_broken     sequencer.tcl [list $cases/sequencer_broken.sv $scratch/seq] "build failed"
expect_run_failure reset_broken   reset.tcl     [list $cases/sequencer_broken.sv $scratch/reset] "build failed"
expect_run_failure seq_arguments  sequencer.tcl {one two three}                                 "usage"

finish
