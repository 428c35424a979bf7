# =============================================================================
# report.tcl  pass and fail counting shared by the tests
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

# The last line and the exit code
proc finish {} {
    global passed failed
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
