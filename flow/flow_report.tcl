# =============================================================================
# flow_report.tcl  figures read from the OpenROAD flow's reports
# =============================================================================

namespace eval flow_report {
    variable sides      {setup max hold min}
    variable corners    {slow fast}
    variable unbounded  1e29
    variable rounding   0.001
}

proc flow_report::read_text {path} {
    if {![file readable $path]} {error "cannot read $path"}
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

proc flow_report::side {kind} {
    variable sides
    if {![dict exists $sides $kind]} {error "unknown slack kind '$kind' (setup or hold)"}
    return [dict get $sides $kind]
}

proc flow_report::check_slack {value kind where} {
    variable unbounded
    if {![string is double -strict $value]} {error "garbled $kind slack '$value' in $where"}
    if {abs($value) >= $unbounded} {error "no timed $kind path in $where"}
    return $value
}

# -----------------------------------------------------------------------------
# Metrics
# -----------------------------------------------------------------------------
# The flow writes each step's metrics as flat JSON, one "key": value a line.

proc flow_report::metric {path key} {
    set pattern "\"$key\"\\s*:\\s*(\[^,\}\\s\]*)"
    set found [regexp -all -inline $pattern [read_text $path]]
    if {[llength $found] == 0} {error "no $key in $path"}
    if {[llength $found] > 2} {error "garbled $path: $key given more than once"}
    return [lindex $found 1]
}

# -----------------------------------------------------------------------------
# Routing violations
# -----------------------------------------------------------------------------
# The route metrics also hold a count for each router iteration
# (drc_errors__iter:N); only the final count is read.

proc flow_report::route_violations {path} {
    set key detailedroute__route__drc_errors
    set count [metric $path $key]
    if {![string is digit -strict $count]} {error "garbled $key '$count' in $path"}
    return [scan $count %d]
}

# -----------------------------------------------------------------------------
# Slack at each corner
# -----------------------------------------------------------------------------
# readyref_sequencer_corners.tcl writes the lines "Corner: NAME" and
# "worst slack max|min VALUE". Both corners must be there, and the worse
# one is taken.

proc flow_report::corner_slacks {path kind} {
    set side [side $kind]
    set corner ""
    set slacks {}
    foreach line [split [read_text $path] "\n"] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[regexp {^Corner: (\S+)$} $line -> corner]} continue
        if {![regexp {^worst slack (max|min) (\S+)$} $line -> line_side value]} {
            error "garbled line in $path: $line"
        }
        if {$corner eq ""} {error "garbled $path: a slack before any corner"}
        if {$line_side ne $side} continue
        if {[dict exists $slacks $corner]} {error "garbled $path: two $kind slacks for $corner"}
        dict set slacks $corner [check_slack $value $kind $path]
    }
    return $slacks
}

proc flow_report::worst_slack {path kind} {
    variable corners
    set slacks [corner_slacks $path $kind]
    set worst ""
    foreach corner $corners {
        if {![dict exists $slacks $corner]} {error "no $kind slack for the $corner corner in $path"}
        set value [dict get $slacks $corner]
        if {$worst eq "" || $value < $worst} {set worst $value}
    }
    return $worst
}

# -----------------------------------------------------------------------------
# Slack over both corners
# -----------------------------------------------------------------------------
# The flow's final metrics give one worst slack over all corners.

proc flow_report::flow_slack {path kind} {
    side $kind
    return [check_slack [metric $path finish__timing__${kind}__ws] $kind $path]
}

# The worst corner's slack, once the flow's own figure agrees with it
proc flow_report::slack {corners_path metrics_path kind} {
    variable rounding
    set worst [worst_slack $corners_path $kind]
    set overall [flow_slack $metrics_path $kind]
    if {abs($worst - $overall) > $rounding} {
        error "$kind slack $worst in $corners_path disagrees with $overall in $metrics_path"
    }
    return $worst
}

# -----------------------------------------------------------------------------
# Cell count
# -----------------------------------------------------------------------------

proc flow_report::cell_count {path} {
    if {![regexp -line {^\s*(\d+)\s+[\d.]+\s+cells\s*$} [read_text $path] -> count]} {
        error "no cell count in $path"
    }
    return $count
}
