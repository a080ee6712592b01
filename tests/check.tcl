# pass and fail counting shared by the project's tests

set passed 0
set failed 0

proc check {name problem} {
    global passed failed
    if {$problem eq ""} {
        puts "PASS $name"
        incr passed
    } else {
        puts "FAIL $name: $problem"
        incr failed
    }
}

proc finish {} {
    global passed failed
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0 || $passed == 0}]
}
