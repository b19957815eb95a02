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

# Loop gain of real poles on the bench's grid, 40 points a decade from 10 Hz
proc pole_loop {gain poles} {
    set frequencies {}
    set real_parts {}
    set imaginary_parts {}
    for {set k 0} {$k <= 320} {incr k} {
        set frequency [expr {10.0 * pow(10, $k / 40.0)}]
        set re $gain
        set im 0.0
        foreach pole $poles {
            # divide by 1 + j f / pole
            set x [expr {$frequency / $pole}]
            set scale [expr {1 + $x * $x}]
            lassign [list [expr {($re + $im * $x) / $scale}] [expr {($im - $re * $x) / $scale}]] re im
        }
        lappend frequencies $frequency
        lappend real_parts $re
        lappend imaginary_parts $im
    }
    return [list $frequencies $real_parts $imaginary_parts]
}

proc finish {suite} {
    global passed failed
    puts "$suite: $passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
