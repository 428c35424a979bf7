#!/usr/bin/env tclsh
# =============================================================================
# mismatch_split_test.tcl  known-answer tests of the split by device group
# =============================================================================
#
# Usage: tclsh tests/mismatch_split_test.tcl (from the project root)
# Ends with the line "N passed, N failed".

set root   [file dirname [file dirname [file normalize [info script]]]]
set cases  $root/tests/cases
set script $root/scripts/mismatch_split.tcl

source $root/tests/report.tcl

set scratch [file join [pwd] build tests mismatch_split]
file delete -force $scratch
file mkdir $scratch

# Exit status, standard output and standard error of one run
proc run_split {args} {
    global script
    set status [catch {exec tclsh $script {*}$args 2> [file join $::scratch stderr]} output]
    set file [open [file join $::scratch stderr]]
    set message [read $file]
    close $file
    if {$status} {regsub {\n?child process exited abnormally$} $output "" output}
    return [list $status $output $message]
}

proc expect_failure {name words args} {
    lassign [run_split {*}$args] status output message
    report $name [expr {$status != 0 && [string match -nocase "*$words*" $message]}] \
        "expected a failure saying '$words', got exit $status: $output $message"
}

proc read_text {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# The mult of one instance in a written netlist
proc mult_of {path instance} {
    set text [read_text $path]
    if {![regexp -line "^[string map {[ \\[ ] \\]} $instance] .*" $text line]} {return "absent"}
    set rest [string range $text [string first $line $text] end]
    regexp {(?:^|\s)mult=(\S+)} $rest -> value
    return $value
}

# -----------------------------------------------------------------------------
# prepare
# -----------------------------------------------------------------------------
# In the group pair only the input device keeps mult=1; the load, the PNP,
# both resistors and the other blocks' devices get 1e12, the capacitor
# without mismatch and the standard cell pass unchanged. In the group load
# it is the other way round for the two amplifier devices. The group all
# is the netlist as read.

set out $scratch/prepared
lassign [run_split prepare $cases/split_netlists $out] status output message
report prepare_runs [expr {$status == 0 && $message eq ""}] "exit $status: $message"
report prepare_groups [expr {$output eq "pair load cascode tail second amp_pd ratio divider pnp bias start filter all"}] \
    "groups printed: $output"

set core $out/pair/net/readyref_core.spice
foreach {instance expected} {XMINP_1 1 XMLD_1 1e12 XQ1 1e12 XR1\[0\] 1e12 XR4\[0\] 1e12} {
    set value [mult_of $core $instance]
    report "pair_mult_$instance" [expr {$value eq $expected}] "mult of $instance is $value, expected $expected"
}
set value [mult_of $out/load/net/readyref_core.spice XMINP_1]
report load_clears_pair [expr {$value eq "1e12"}] "mult of XMINP_1 is $value"
set value [mult_of $out/load/net/readyref_core.spice XMLD_1]
report load_keeps_load [expr {$value eq "1"}] "mult of XMLD_1 is $value"
set value [mult_of $out/ratio/net/readyref_core.spice XR1\[0\]]
report ratio_keeps_r1 [expr {$value eq "1"}] "mult of XR1\[0\] is $value"
set value [mult_of $out/ratio/net/readyref_core.spice XR4\[0\]]
report ratio_clears_r4 [expr {$value eq "1e12"}] "mult of XR4\[0\] is $value"
set value [mult_of $out/pair/net/readyref_bias.spice XMN1]
report pair_clears_bias [expr {$value eq "1e12"}] "mult of XMN1 is $value"
set value [mult_of $out/bias/net/readyref_bias.spice XMN1]
report bias_keeps_bias [expr {$value eq "1"}] "mult of XMN1 is $value"
report capacitor_unchanged [string match "*XCMILLER MILLER OUT sky130_fd_pr__cap_mim_m3_1 W=20.5 L=20.5 MF=1 m=1\n*" [read_text $core]] \
    "the MIM capacitor line changed"
report cell_unchanged [string match "*x2 G1 VSS VSS VDD VDD G2 sky130_fd_sc_hd__inv_1\n*" [read_text $out/pair/net/readyref_start.spice]] \
    "the standard cell line changed"
report all_unchanged [expr {[read_text $out/all/net/readyref_core.spice] eq [read_text $cases/split_netlists/readyref_core.spice]}] \
    "the group all changed the netlist"
set config [read_text $out/load/split.toml]
report config_points_at_group [string match "*schematic = \"$out/load/net/{cell}.spice\"*" $config] "configuration: $config"

expect_failure prepare_unknown_device "XMFOO_1 in readyref_amp is in no group" prepare $cases/split_unknown $scratch/unknown
expect_failure prepare_no_mult        "no mult=1"                             prepare $cases/split_no_mult $scratch/no_mult
expect_failure prepare_no_netlists    "no netlist"                            prepare $cases/no_such_folder $scratch/none
expect_failure prepare_usage          "usage"                                 prepare $cases/split_netlists

# -----------------------------------------------------------------------------
# report
# -----------------------------------------------------------------------------
# Sample sets of tests/cases: samples_wide has sigma 4 mV, samples_narrow
# 1 mV and samples_flat 0. With the wide set on one group and the narrow
# on another, the shares are 16/17 (94.1 %) and 1/17 (5.9 %), and the sum
# of the groups is sqrt(17) = 4.1231 mV; both orders are run.

proc runs {name assignment} {
    global scratch cases
    set folder $scratch/$name
    foreach group {pair load cascode tail second amp_pd ratio divider pnp bias start filter all} {
        set set samples_flat
        if {[dict exists $assignment $group]} {set set [dict get $assignment $group]}
        if {$set eq "none"} continue
        file mkdir $folder/$group/run/spec
        file copy $cases/$set $folder/$group/run/spec/dc
    }
    return $folder
}

proc share {output group} {
    if {[regexp -line "^$group\\s+(\\d+)\\s+(\\S+)\\s+(\\S+)%$" $output -> count sigma share]} {
        return [list $count $sigma $share]
    }
    return {}
}

foreach {name wide narrow} {report_pair_wide pair load report_load_wide load pair} {
    set folder [runs $name [dict create $wide samples_wide $narrow samples_narrow all samples_wide]]
    lassign [run_split report $folder] status output message
    lassign [share $output $wide] count sigma wide_share
    lassign [share $output $narrow] - - narrow_share
    set ok [expr {$status == 0 && $count == 3 && [near $sigma 4 1e-3]
        && [near $wide_share 94.1 0.05] && [near $narrow_share 5.9 0.05]
        && [regexp -line {^sum_of_groups_sigma_mv = (\S+)$} $output -> sum] && [near $sum 4.1231 1e-3]
        && [regexp -line {^all_sigma_mv = (\S+)$} $output -> all] && [near $all 4 1e-3]}]
    report $name $ok "exit $status: $output $message"
}

set folder [runs report_missing [dict create pair samples_wide divider none]]
expect_failure report_missing_group "no folder" report $folder
set folder [runs report_garbled [dict create load samples_garbled]]
expect_failure report_garbled "garbled" report $folder
set folder [runs report_all_flat {}]
expect_failure report_zero_sum "sum to zero" report $folder

finish
