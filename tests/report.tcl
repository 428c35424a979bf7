# =============================================================================
# report.tcl  pass and fail counting and helpers shared by the tests
# =============================================================================

set passed 0
set failed 0

proc report {name ok detail} {
    global passed failed
    if {$ok} {
        incr passed
        puts "pass  $name"
    } else {
        incr failed
        puts "FAIL  $name  $detail"
    }
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc expect_error {name script words} {
    set status [catch {uplevel #0 $script} message]
    report $name [expr {$status != 0 && [string match -nocase "*$words*" $message]}] \
        "expected an error saying '$words', got status $status: $message"
}

proc read_case {name} {
    global cases
    set file [open $cases/$name]
    set text [read $file]
    close $file
    return $text
}

# The last line and the exit code
proc finish {} {
    global passed failed
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
