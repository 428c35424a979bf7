# =============================================================================
# deck.tcl  bench decks and ngspice runs for command benches
# =============================================================================

namespace eval deck {}

# A bench deck as signoff runs it: its include of the analog top level gives
# way to the corner's header and cells, and its vdd to the corner's.
proc deck::from_bench {path header cells} {
    set file [open $path]
    set lines [split [read $file] "\n"]
    close $file
    set include [lsearch -exact $lines {.include ../spice/readyref_analog.spice}]
    set supply  [lsearch -regexp $lines {^\.param vdd=\S+$}]
    if {$include < 0 || $supply < 0} {
        error "[file tail $path] lacks its include of the analog top level or its vdd"
    }
    set edits [list $include [list ".include $header" ".include $cells" ".include readyref_analog.spice"] \
                   $supply {}]
    foreach {index replacement} [lsort -stride 2 -index 0 -integer -decreasing $edits] {
        set lines [lreplace $lines $index $index {*}$replacement]
    }
    return [join $lines "\n"]
}

# Runs NAME.sp in the working folder into NAME.log and returns the log. An
# ngspice failure or an error line in the log is an error.
proc deck::simulate {name} {
    if {[catch {exec ngspice -b $name.sp > $name.log 2>@1} message]} {
        error "ngspice failed on $name.sp: $message"
    }
    set file [open $name.log]
    set text [read $file]
    close $file
    foreach line [split $text "\n"] {
        if {[regexp {^Error} $line]} {error "$name.sp: $line"}
    }
    return $text
}
