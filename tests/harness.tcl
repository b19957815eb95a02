# Test harness

set passed 0
set failed 0

proc check {name condition} {
    global passed failed
    if {[uplevel 1 [list expr $condition]]} {
        incr passed
        puts "pass  $name"
    } else {
        incr failed
        puts "FAIL  $name"
    }
}

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

proc fails {script} {
    expr {[catch {uplevel 1 $script}] == 1}
}

proc finish {suite} {
    global passed failed
    puts "$suite: $passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
