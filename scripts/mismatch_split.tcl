#!/usr/bin/env tclsh
# =============================================================================
# mismatch_split.tcl  VREF's spread split by device group
# =============================================================================
#
# Usage: tclsh scripts/mismatch_split.tcl prepare NETLISTS OUT
#        tclsh scripts/mismatch_split.tcl report OUT
#
# prepare copies the schematic netlists of NETLISTS (one {cell}.spice for
# each block) into OUT/GROUP/net once for every device group below, and
# writes OUT/GROUP/split.toml, a configuration that runs the dc bench on
# those netlists, with vref_mv taken as printed, since a quiet group's
# sigma is far below a millivolt. In each copy only the group's devices
# keep their mismatch: every other kit device gets mult=1e12. The kit
# scales every mismatch term by 1/sqrt(mult) and uses mult for nothing
# else, so its draw shrinks a millionfold while its DC behaviour stays.
# The group "all" is the netlists unchanged. Each kit device must fall in
# exactly one group. prepare prints the group names.
#
# report reads OUT/GROUP/run/spec/dc, each a seed set of samples run by
# signoff sim, through scripts/pooled_sigma.tcl, and prints each group's
# sigma of vref_mv, its share of the sum of the group variances, and that
# sum beside the variance of "all". Exits non-zero on a missing or garbled
# record.
#
# The kit's standard cells (the control buffers) keep their mismatch in
# every group; the unchanged "all" against the sum of the groups shows what
# they and any interaction add.

proc fail {message} {
    puts stderr "mismatch_split: $message"
    exit 1
}

# -----------------------------------------------------------------------------
# Device groups
# -----------------------------------------------------------------------------
# Group name, then pairs of subcircuit and instance pattern. The first
# group that matches a device takes it.

set groups {
    pair     {readyref_amp {^XMIN[PN]_}}
    load     {readyref_amp {^XML[DO]_}}
    cascode  {readyref_amp {^XMCAS}}
    tail     {readyref_amp {^XMTAIL_}}
    second   {readyref_amp {^X(MOUT|MSINK_|RNULL)}}
    amp_pd   {readyref_amp {^XMPD_}}
    ratio    {readyref_core {^XR(1|2A|2AH|2B|2BH|D)\[}}
    divider  {readyref_core {^XR(3|3H|4|5)\[}}
    pnp      {readyref_core {^XQ}}
    bias     {readyref_bias .}
    start    {readyref_start .}
    filter   {readyref_filter .}
}
set cells {readyref_core readyref_bias readyref_start readyref_filter}

# Kit devices whose models draw no mismatch; they pass unchanged.
set matched_exactly {sky130_fd_pr__cap_mim_m3_1}

# The group of one device, or "" when none matches
proc group_of {subckt instance} {
    foreach {name rules} $::groups {
        foreach {cell pattern} $rules {
            if {$cell eq $subckt && [regexp $pattern $instance]} {return $name}
        }
    }
    return ""
}

# -----------------------------------------------------------------------------
# prepare
# -----------------------------------------------------------------------------

proc read_file {path} {
    if {![file readable $path]} {fail "no netlist $path"}
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# One line of DEVICE's instance: its mult=1 becomes mult=1e12 unless the
# device is in the group KEEP. Sets the caller's found once a mult=1 is met.
proc mark {line device keep} {
    upvar found found
    if {![regexp {(^|\s)mult=1(\s|$)} $line]} {return $line}
    set found 1
    if {$device ne $keep} {regsub {(^|\s)mult=1(\s|$)} $line {\1mult=1e12\2} line}
    return $line
}

# The netlist with mult=1e12 on every kit device outside KEEP. A device is
# an X line whose model is a kit device (sky130_fd_pr__), with its
# continuation lines; its mult=1 must be on one of them, unless its model
# draws no mismatch.
proc split_netlist {text keep path} {
    set out {}
    set subckt ""
    set device ""
    set found 1
    foreach line [split $text \n] {
        if {[string match "+*" $line] && $device ne ""} {
            lappend out [mark $line $device $keep]
            continue
        }
        if {!$found} {fail "$path: no mult=1 on the device before: $line"}
        set device ""
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {set subckt $name}
        if {[regexp {^([Xx]\S*)\s} $line -> instance]
            && [regexp {\s(sky130_fd_pr__\S+)} $line -> model] && $model ni $::matched_exactly} {
            set device [group_of $subckt $instance]
            if {$device eq ""} {fail "$path: $instance in $subckt is in no group"}
            set found 0
            set line [mark $line $device $keep]
        }
        lappend out $line
    }
    if {!$found} {fail "$path: no mult=1 on the last device"}
    return [join $out \n]
}

proc prepare {netlists out} {
    set names [concat [dict keys $::groups] all]
    foreach group $names {
        file mkdir $out/$group/net
        foreach cell $::cells {
            set text [read_file $netlists/$cell.spice]
            if {$group ne "all"} {set text [split_netlist $text $group $netlists/$cell.spice]}
            set file [open $out/$group/net/$cell.spice w]
            puts -nonewline $file $text
            close $file
        }
        set file [open $out/$group/split.toml w]
        puts $file "# Written by scripts/mismatch_split.tcl: the dc bench with mismatch on"
        puts $file "# in the device group $group alone, on the schematic."
        puts $file "include = \"signoff/readyref.limits.toml\""
        puts $file ""
        puts $file "\[library\]"
        puts $file "cells     = \[[join [lmap cell $::cells {string cat \" $cell \"}] {, }]\]"
        puts $file "schematic = \"$out/$group/net/{cell}.spice\""
        puts $file ""
        puts $file "\[\[bench\]\]"
        puts $file "name = \"dc\""
        puts $file "deck = \"benches/dc.sp\""
        puts $file "as_printed = \[\"vref_mv\"\]"
        puts $file ""
        puts $file "\[spice\]"
        puts $file "options = \"reltol=1e-4 method=gear\""
        close $file
    }
    puts [join $names]
}

# -----------------------------------------------------------------------------
# report
# -----------------------------------------------------------------------------

proc group_sigma {folder} {
    set script [file join [file dirname [info script]] pooled_sigma.tcl]
    if {[catch {exec tclsh $script vref_mv $folder 2>@1} output]} {fail "$folder: $output"}
    if {![regexp {(?n)^pooled_samples = (\d+)$} $output -> count]
        || ![regexp {(?n)^pooled_sigma = (\S+)$} $output -> sigma]} {
        fail "$folder: no pooled figures in: $output"
    }
    return [list $count $sigma]
}

proc report {out} {
    set sum 0.0
    set rows {}
    foreach group [dict keys $::groups] {
        lassign [group_sigma $out/$group/run/spec/dc] count sigma
        lappend rows [list $group $count $sigma]
        set sum [expr {$sum + $sigma ** 2}]
    }
    lassign [group_sigma $out/all/run/spec/dc] count_all sigma_all
    if {$sum <= 0} {fail "the groups' variances sum to zero"}
    puts [format "%-10s %8s %10s %8s" group samples sigma_mv share]
    foreach row $rows {
        lassign $row group count sigma
        puts [format "%-10s %8d %10.4f %7.1f%%" $group $count $sigma [expr {100 * $sigma ** 2 / $sum}]]
    }
    puts [format "sum_of_groups_sigma_mv = %.4f" [expr {sqrt($sum)}]]
    puts [format "all_sigma_mv = %.4f" $sigma_all]
    puts [format "all_samples = %d" $count_all]
}

# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

switch -- [lindex $argv 0] {
    prepare {
        if {$argc != 3} {fail "usage: mismatch_split.tcl prepare NETLISTS OUT"}
        prepare [lindex $argv 1] [lindex $argv 2]
    }
    report {
        if {$argc != 2} {fail "usage: mismatch_split.tcl report OUT"}
        report [lindex $argv 1]
    }
    default {fail "usage: mismatch_split.tcl prepare NETLISTS OUT | report OUT"}
}
