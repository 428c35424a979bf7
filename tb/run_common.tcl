# =============================================================================
# run_common.tcl  procedures shared by the testbench run scripts
# =============================================================================
#
# signoff reads every "name = value" line of a command bench as a figure, on
# stdout and stderr alike, so nothing else printed here may hold an equals
# sign.

namespace eval run_common {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable bench testbench
}

proc run_common::fail {message} {
    variable bench
    puts stderr "$bench: $message"
    exit 1
}

# -----------------------------------------------------------------------------
# Arguments and tools
# -----------------------------------------------------------------------------

# RTL and build folder from ?RTL? ?FOLDER?, then SIGNOFF_DIR, then the defaults
proc run_common::arguments {argv} {
    global env
    variable root
    variable bench
    if {[llength $argv] > 2} {fail "usage: tclsh tb/$bench.tcl ?RTL? ?FOLDER?"}
    lassign $argv rtl folder
    if {$rtl eq ""} {set rtl $root/rtl/readyref_sequencer.sv}
    if {$folder eq "" && [info exists env(SIGNOFF_DIR)]} {set folder $env(SIGNOFF_DIR)}
    if {$folder eq ""} {set folder $root/build/tb/$bench}
    set rtl [file normalize $rtl]
    if {![file readable $rtl]} {fail "cannot read $rtl"}
    file mkdir $folder
    return [list $rtl [file normalize $folder]]
}

proc run_common::tool {name} {
    set path [auto_execok $name]
    if {$path eq ""} {fail "$name is not on PATH"}
    return [lindex $path 0]
}

# -----------------------------------------------------------------------------
# Logged steps
# -----------------------------------------------------------------------------
# Only the error lines of a failed step are echoed, because compiler command
# lines are full of equals signs.

proc run_common::step {what log args} {
    if {![catch {exec {*}$args >& $log}]} return
    set file [open $log]
    set lines [split [read $file] "\n"]
    close $file
    set shown 0
    foreach line $lines {
        if {$shown < 10 && [regexp -nocase {^%Error|\merror\M} $line] && ![string match *=* $line]} {
            puts stderr $line
            incr shown
        }
    }
    fail "$what failed, see $log"
}

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

# Each name must stand exactly once as "NAME = COUNT". Any other line that
# starts with the name or sets it is garbled.
proc run_common::read_figures {path names} {
    if {![file readable $path]} {error "cannot read $path"}
    set file [open $path]
    set lines [split [read $file] "\n"]
    close $file

    set figures {}
    foreach name $names {
        set values {}
        set number 0
        foreach line $lines {
            incr number
            set line [string trimright $line]
            if {![regexp "^\\s*$name\\M|\\m$name\\s*=" $line]} continue
            if {![regexp "^$name = (0|\[1-9\]\[0-9\]*)\$" $line -> value]} {
                error "garbled $name line at $path:$number"
            }
            lappend values $value
        }
        if {[llength $values] == 0} {error "no $name line in $path"}
        if {[llength $values] > 1} {error "$name printed [llength $values] times in $path"}
        lappend figures $name [lindex $values 0]
    }
    return $figures
}

# Echo the log lines with the given prefixes, then the figures
proc run_common::report {log prefixes names} {
    set file [open $log]
    foreach line [split [read $file] "\n"] {
        foreach prefix $prefixes {
            if {[string match "$prefix*" $line] && ![string match *=* $line]} {
                puts $line
                break
            }
        }
    }
    close $file
    if {[catch {read_figures $log $names} figures]} {fail $figures}
    foreach {name value} $figures {
        puts "$name = $value"
    }
}
