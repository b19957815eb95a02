# Output measurements

namespace eval measure {
    variable full_scale 1.6
    variable lsb 0.2
    variable latency 2
}

# Read a wrdata table with a header of vector names
proc measure::read_table {path {columns {}}} {
    if {![file readable $path]} {
        error "no data file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    set header [lindex $lines 0]
    if {[llength $header] < 2 || [string is double -strict [lindex $header 0]]} {
        error "$path has no header of vector names"
    }
    set width [llength $header]
    foreach name $header {
        set table($name) {}
    }

    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != $width} {
            error "$path line $row has [llength $line] fields, not $width"
        }
        foreach name $header value $line {
            if {![string is double -strict $value]} {
                error "$path line $row holds '$value', not a number"
            }
            lappend table($name) $value
        }
    }
    if {[llength $lines] < 3} {
        error "$path holds fewer than two rows"
    }

    set result {}
    foreach name [expr {[llength $columns] ? $columns : $header}] {
        if {![info exists table($name)]} {
            error "$path has no column $name"
        }
        lappend result $name $table($name)
    }
    return $result
}

# Interpolate a sampled waveform at one time
proc measure::value_at {times values time} {
    set last [expr {[llength $times] - 1}]
    if {$last < 1 || $time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time lies outside the waveform"
    }
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Read the held output once a cycle
proc measure::held_samples {times values first_read period count} {
    set samples {}
    for {set k 0} {$k < $count} {incr k} {
        lappend samples [value_at $times $values [expr {$first_read + $k * $period}]]
    }
    return $samples
}

# Ideal lossy integrator response to a code sequence
proc measure::ideal_transfer {codes {pole 0.6666666666666666}} {
    variable lsb
    set state 0.0
    set result {}
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code > 8} {
            error "code '$code' is not 0 to 8"
        }
        set state [expr {$pole * $state + (1.0 - $pole) * ($code - 4) * $lsb}]
        lappend result $state
    }
    return $result
}

# Fit gain and offset by least squares
proc measure::fit_line {x y} {
    set count [llength $x]
    if {$count < 2 || $count != [llength $y]} {
        error "fit needs two equal lists of at least two points"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach a $x b $y {
        set sx [expr {$sx + $a}]
        set sy [expr {$sy + $b}]
        set sxx [expr {$sxx + $a * $a}]
        set sxy [expr {$sxy + $a * $b}]
    }
    set denominator [expr {$count * $sxx - $sx * $sx}]
    if {abs($denominator) < 1e-30} {
        error "fit input does not vary"
    }
    set gain [expr {($count * $sxy - $sx * $sy) / $denominator}]
    set offset [expr {($sy - $gain * $sx) / $count}]
    return [list $gain $offset]
}

# Peak residual against the ideal transfer, in percent of full scale
proc measure::stream_residual {codes samples skip} {
    variable latency
    variable full_scale
    set ideal [ideal_transfer $codes]
    set x {}
    set y {}
    for {set k $skip} {$k < [llength $samples]} {incr k} {
        set source [expr {$k - $latency}]
        if {$source < 0 || $source >= [llength $ideal]} {
            error "sample $k has no code $latency cycles before it"
        }
        lappend x [lindex $ideal $source]
        lappend y [lindex $samples $k]
    }
    lassign [fit_line $x $y] gain offset
    set peak 0.0
    set sum 0.0
    foreach a $x b $y {
        set error [expr {$b - ($gain * $a + $offset)}]
        set sum [expr {$sum + $error * $error}]
        if {abs($error) > abs($peak)} {
            set peak $error
        }
    }
    set rms [expr {sqrt($sum / [llength $x])}]
    return [dict create \
        residual_pct_fs [expr {100.0 * abs($peak) / $full_scale}] \
        residual_rms_pct_fs [expr {100.0 * $rms / $full_scale}] \
        gain $gain offset $offset points [llength $x]]
}

# Monotonicity and gain of the nine code levels
proc measure::levels {averages} {
    variable lsb
    if {[llength $averages] != 9} {
        error "levels needs nine averages, got [llength $averages]"
    }
    set smallest {}
    for {set code 0} {$code < 8} {incr code} {
        set step [expr {([lindex $averages $code+1] - [lindex $averages $code]) / $lsb}]
        if {$smallest eq {} || $step < $smallest} {
            set smallest $step
        }
    }
    lassign [fit_line {0 1 2 3 4 5 6 7 8} $averages] slope offset
    return [dict create \
        min_step_lsb $smallest \
        gain_error_pct [expr {100.0 * ($slope / $lsb - 1.0)}] \
        offset_mv [expr {1000.0 * ($offset + 4 * $slope)}]]
}

# Largest settled shift of a set of before and after pairs
proc measure::worst_shift {pairs} {
    variable full_scale
    if {[llength $pairs] == 0 || [llength $pairs] % 2} {
        error "shift needs before and after pairs"
    }
    set worst {}
    foreach {before after} $pairs {
        set shift [expr {$after - $before}]
        if {$worst eq {} || abs($shift) > abs($worst)} {
            set worst $shift
        }
    }
    return [expr {100.0 * $worst / $full_scale}]
}

# Settling time to a band around the final value
# The trace starts at the start time with its value there, so a step that is
# in band by its first sample settles within that sample.
proc measure::settle_time {times values start tolerance} {
    set final [lindex $values end]
    set initial [value_at $times $values $start]
    set band [expr {abs($tolerance * ($final - $initial))}]
    if {$band <= 0} {
        error "the waveform has no step after $start"
    }
    set after_times [list $start]
    set after_values [list $initial]
    foreach time $times value $values {
        if {$time > $start} {
            lappend after_times $time
            lappend after_values $value
        }
    }
    if {[catch {band_entry $after_times $after_values $final $band 2} entry]} {
        error "the waveform never settles"
    }
    return [expr {$entry - $start}]
}

# Read a code file, one code a line
proc measure::read_codes {path} {
    if {![file readable $path]} {
        error "no code file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set codes {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {![string is integer -strict $line] || $line < 0 || $line > 15} {
            error "$path line $number holds '$line', not a code"
        }
        lappend codes $line
    }
    if {[llength $codes] == 0} {
        error "$path holds no code"
    }
    return $codes
}

# Subtract two equal waveforms point by point
proc measure::difference {positive negative} {
    if {[llength $positive] != [llength $negative]} {
        error "waveforms differ in length"
    }
    set result {}
    foreach a $positive b $negative {
        lappend result [expr {$a - $b}]
    }
    return $result
}

# Runs of one held code, as code, first and last-plus-one cycle
proc measure::code_runs {codes min_length} {
    set runs {}
    set start 0
    set count [llength $codes]
    for {set k 1} {$k <= $count} {incr k} {
        if {$k == $count || [lindex $codes $k] != [lindex $codes $start]} {
            if {$k - $start >= $min_length} {
                lappend runs [list [lindex $codes $start] $start $k]
            }
            set start $k
        }
    }
    return $runs
}

# Mean of count held samples from first on
proc measure::window_average {samples first count} {
    if {$count < 1 || $first < 0 || $first + $count > [llength $samples]} {
        error "window $first+$count lies outside [llength $samples] samples"
    }
    set sum 0.0
    foreach value [lrange $samples $first [expr {$first + $count - 1}]] {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / $count}]
}

# Settled level at the end of each long run, code by code
proc measure::run_levels {codes samples min_length window} {
    variable latency
    set levels {}
    foreach run [code_runs $codes $min_length] {
        lassign $run code start end
        lappend levels $code [settled_level $samples [expr {$end - $window + $latency}] $window]
    }
    return $levels
}

# Rising crossings of a threshold
proc measure::rising_edges {times values threshold} {
    set edges {}
    set previous_time {}
    set previous_value {}
    foreach time $times value $values {
        if {$previous_value ne {} && $previous_value < $threshold && $value >= $threshold} {
            lappend edges [expr {$previous_time + ($threshold - $previous_value) * ($time - $previous_time) / ($value - $previous_value)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return $edges
}

# Settled value of a first-order decay, y = final + amplitude * pole^k
proc measure::decay_fit {samples pole} {
    set x {}
    set k 0
    foreach value $samples {
        lappend x [expr {pow($pole, $k)}]
        incr k
    }
    lassign [fit_line $x $samples] amplitude final
    set residual 0.0
    foreach a $x b $samples {
        set residual [expr {$residual + pow($b - ($amplitude * $a + $final), 2)}]
    }
    return [list $final $amplitude $residual]
}

# Extrapolate the settled level of a window of held samples
# The pole is searched from 0.2 to 0.95, or between the two bounds given.
# With one pole given, the decay is fitted at that pole alone.
proc measure::settled_level {samples first count {pole {}}} {
    if {$count < 4 || $first < 0 || $first + $count > [llength $samples]} {
        error "a settled level needs four samples inside [llength $samples], not $first+$count"
    }
    set window [lrange $samples $first [expr {$first + $count - 1}]]
    set spread [expr {[tcl::mathfunc::max {*}$window] - [tcl::mathfunc::min {*}$window]}]
    if {$spread < 1e-9} {
        return [lindex $window end]
    }
    if {[llength $pole] == 1} {
        return [lindex [decay_fit $window $pole] 0]
    }

    # Search the pole by golden section on the fit residual
    set low 0.2
    set high 0.95
    if {[llength $pole] == 2} {
        lassign $pole low high
    }
    set ratio [expr {(sqrt(5.0) - 1) / 2}]
    for {set step 0} {$step < 60} {incr step} {
        set left [expr {$high - $ratio * ($high - $low)}]
        set right [expr {$low + $ratio * ($high - $low)}]
        if {[lindex [decay_fit $window $left] 2] <= [lindex [decay_fit $window $right] 2]} {
            set high $right
        } else {
            set low $left
        }
    }
    return [lindex [decay_fit $window [expr {($low + $high) / 2}]] 0]
}

# Held differential output, one sample a cycle, from a bench's data file
proc measure::held_output {path period count} {
    set table [read_table $path {time v(outp) v(outn)}]
    set difference [difference [dict get $table v(outp)] [dict get $table v(outn)]]
    return [held_samples [dict get $table time] $difference [expr {$period / 2 - 2e-9}] $period $count]
}

# Supply edges, as crossings of the level midway between the supply's two
# levels after a start time
proc measure::supply_edges {times values start} {
    set after_times {}
    set levels {}
    foreach time $times value $values {
        if {$time >= $start} {
            lappend after_times $time
            lappend levels $value
        }
    }
    if {[llength $levels] < 2} {
        error "no supply trace after [format %.4g $start] s"
    }
    set low [tcl::mathfunc::min {*}$levels]
    set high [tcl::mathfunc::max {*}$levels]
    if {$high - $low < 0.05} {
        error "the supply does not step after [format %.4g $start] s"
    }
    set threshold [expr {($low + $high) / 2}]

    # Find falling edges as rising edges of the negated trace
    set rising [rising_edges $after_times $levels $threshold]
    set negated [lmap level $levels {expr {-$level}}]
    set falling [rising_edges $after_times $negated [expr {-$threshold}]]
    return [lsort -real [concat $rising $falling]]
}

# Settled shift at each supply edge
# Sample k holds code k - latency. Samples are grouped by code and by the
# supply edges before their read time, and the first sample after a code
# change or a supply edge is left out. Each edge with the same code on both
# sides gives the settled level of the last window samples before and after
# it. The shift is the level at the stepped supply less that at the nominal
# one, so the step and its return read alike. The supply must start at its
# nominal level. Returns edge time, code and shift in volts for each edge.
proc measure::supply_shifts {codes samples read_times edges window pole} {
    variable latency
    set count [llength $samples]
    if {$count != [llength $read_times]} {
        error "samples and read times differ in length"
    }
    if {[llength $edges] == 0} {
        error "no supply edge"
    }

    # Group the samples
    set groups {}
    set group {}
    set previous {}
    for {set k $latency} {$k < $count} {incr k} {
        set code [lindex $codes [expr {min($k - $latency, [llength $codes] - 1)}]]
        set interval 0
        foreach edge $edges {
            if {$edge < [lindex $read_times $k]} {
                incr interval
            }
        }
        set key [list $code $interval]
        if {$key ne $previous} {
            if {[llength $group]} {
                lappend groups $previous $group
            }
            set group {}
            set previous $key
            continue
        }
        lappend group [lindex $samples $k]
    }
    if {[llength $group]} {
        lappend groups $previous $group
    }

    # Level on each side of each edge
    set result {}
    for {set index 0} {$index < [llength $edges]} {incr index} {
        set before {}
        set after {}
        foreach {key values} $groups {
            lassign $key code interval
            if {$interval == $index} {
                set before [list $code $values]
            } elseif {$interval == $index + 1 && $after eq {}} {
                set after [list $code $values]
            }
        }
        set time [lindex $edges $index]
        if {$before eq {} || $after eq {} || [lindex $before 0] != [lindex $after 0]} {
            continue
        }
        set levels {}
        foreach side [list $before $after] {
            set values [lindex $side 1]
            if {[llength $values] < $window} {
                error [format "the edge at %.4g s has only %d settled samples on one side, not %d" \
                    $time [llength $values] $window]
            }
            lappend levels [settled_level $values [expr {[llength $values] - $window}] $window $pole]
        }
        lassign $levels level_before level_after
        set shift [expr {$level_after - $level_before}]
        if {$index % 2} {
            set shift [expr {-$shift}]
        }
        lappend result [list $time [lindex $before 0] $shift]
    }
    return $result
}

# Mean of a sampled waveform between two times, by the trapezoid rule
proc measure::time_average {times values first last} {
    if {$last <= $first} {
        error "the averaging window is empty"
    }
    if {$first < [lindex $times 0] || $last > [lindex $times end]} {
        error [format "the window %.4g to %.4g s lies outside the waveform" $first $last]
    }
    set sum 0.0
    set previous_time $first
    set previous_value [value_at $times $values $first]
    foreach time $times value $values {
        if {$time <= $first} {
            continue
        }
        if {$time >= $last} {
            break
        }
        set sum [expr {$sum + ($time - $previous_time) * ($value + $previous_value) / 2}]
        set previous_time $time
        set previous_value $value
    }
    set value [value_at $times $values $last]
    set sum [expr {$sum + ($last - $previous_time) * ($value + $previous_value) / 2}]
    return [expr {$sum / ($last - $first)}]
}

# Supply power over whole clock cycles, from the supply voltage and the
# current of its source (negative when it delivers)
proc measure::supply_power {times voltages currents period first_cycle cycles} {
    if {$cycles < 1} {
        error "the power window needs at least one cycle"
    }
    set power {}
    foreach voltage $voltages current $currents {
        lappend power [expr {-$voltage * $current}]
    }
    set first [expr {$first_cycle * $period}]
    set average [time_average $times $power $first [expr {$first + $cycles * $period}]]
    if {$average <= 0} {
        error "the supply delivers no power"
    }
    return $average
}

# Last entry of a sampled trace into a band that it then keeps to its end,
# interpolated between the last sample outside and the first inside. The
# trace must end with at least dwell samples in the band.
proc measure::band_entry {times values center half_width dwell} {
    set count [llength $values]
    if {$count != [llength $times] || $count == 0} {
        error "band entry needs equal, non-empty times and values"
    }
    if {$half_width <= 0} {
        error "the band has no width"
    }
    set last_out -1
    for {set k 0} {$k < $count} {incr k} {
        if {abs([lindex $values $k] - $center) > $half_width} {
            set last_out $k
        }
    }
    if {$last_out == $count - 1} {
        error [format "ends at %.6g, outside %.6g +/- %.3g" [lindex $values end] $center $half_width]
    }
    if {$count - 1 - $last_out < $dwell} {
        error "stays in its band for only [expr {$count - 1 - $last_out}] samples at the end, not $dwell"
    }
    if {$last_out < 0} {
        return [lindex $times 0]
    }
    set t0 [lindex $times $last_out]
    set t1 [lindex $times $last_out+1]
    set e0 [expr {abs([lindex $values $last_out] - $center) - $half_width}]
    set e1 [expr {abs([lindex $values $last_out+1] - $center) - $half_width}]
    return [expr {$t0 + ($t1 - $t0) * $e0 / ($e0 - $e1)}]
}

# Start-up time from the end of the supply ramp, once a cycle at the held
# read time. Each signal is a list of name, held values, band centre, band
# half-width and whether the band is relative to the final value. Returns
# the time from the ramp's end (0 when every signal is in band by then) and
# each signal's entry time and supply.
proc measure::startup {times supply ramp_end signals dwell} {
    set entries {}
    set latest {}
    foreach signal $signals {
        lassign $signal name values center half_width
        if {[catch {band_entry $times $values $center $half_width $dwell} entry]} {
            error "$name $entry"
        }
        lappend entries $name $entry [value_at $times $supply $entry]
        if {$latest eq {} || $entry > $latest} {
            set latest $entry
        }
    }
    return [list [expr {max(0.0, $latest - $ramp_end)}] $entries]
}

# Phase margin of a loop gain given as real and imaginary parts against
# frequency: the first fall of the magnitude through 1, interpolated in log
# frequency, with the phase unwrapped from the lowest frequency. Returns
# unity frequency, phase margin in degrees and the gain in dB at the first
# point.
proc measure::phase_margin {frequencies real_parts imaginary_parts} {
    set count [llength $frequencies]
    if {$count < 2 || $count != [llength $real_parts] || $count != [llength $imaginary_parts]} {
        error "a loop gain needs equal lists of at least two points"
    }
    set pi [expr {acos(-1)}]
    set phases {}
    set magnitudes {}
    set previous {}
    foreach re $real_parts im $imaginary_parts {
        set phase [expr {atan2($im, $re) * 180 / $pi}]
        if {$previous ne {}} {
            set phase [expr {$phase - 360.0 * round(($phase - $previous) / 360.0)}]
        }
        lappend phases $phase
        lappend magnitudes [expr {hypot($re, $im)}]
        set previous $phase
    }
    if {[lindex $magnitudes 0] <= 1} {
        error "the loop gain is below 1 at the lowest frequency"
    }
    for {set k 1} {$k < $count} {incr k} {
        set m1 [lindex $magnitudes $k]
        if {$m1 > 1} {
            continue
        }
        set m0 [lindex $magnitudes $k-1]
        set f0 [lindex $frequencies $k-1]
        set f1 [lindex $frequencies $k]
        if {$f0 <= 0 || $f1 <= $f0} {
            error "frequencies must rise and be positive"
        }
        set share [expr {log($m0) / (log($m0) - log($m1))}]
        set unity [expr {exp(log($f0) + $share * (log($f1) - log($f0)))}]
        set phase [expr {[lindex $phases $k-1] + $share * ([lindex $phases $k] - [lindex $phases $k-1])}]
        return [list $unity [expr {180.0 + $phase}] [expr {20 * log10([lindex $magnitudes 0])}]]
    }
    error "the loop gain never falls through 1"
}

# Least-squares polynomial of a given degree, coefficients from the constant up
proc measure::fit_polynomial {x y degree} {
    set count [llength $x]
    set size [expr {$degree + 1}]
    if {$count != [llength $y] || $count < $size} {
        error "a degree $degree fit needs two equal lists of at least $size points"
    }

    # Build the normal equations
    for {set row 0} {$row < $size} {incr row} {
        for {set column 0} {$column <= $size} {incr column} {
            set matrix($row,$column) 0.0
        }
    }
    foreach a $x b $y {
        for {set row 0} {$row < $size} {incr row} {
            for {set column 0} {$column < $size} {incr column} {
                set matrix($row,$column) [expr {$matrix($row,$column) + pow($a, $row + $column)}]
            }
            set matrix($row,$size) [expr {$matrix($row,$size) + $b * pow($a, $row)}]
        }
    }

    # Solve by elimination with partial pivoting
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set best $pivot
        for {set row [expr {$pivot + 1}]} {$row < $size} {incr row} {
            if {abs($matrix($row,$pivot)) > abs($matrix($best,$pivot))} {
                set best $row
            }
        }
        if {abs($matrix($best,$pivot)) < 1e-300} {
            error "the fit is singular"
        }
        for {set column 0} {$column <= $size} {incr column} {
            set swap $matrix($pivot,$column)
            set matrix($pivot,$column) $matrix($best,$column)
            set matrix($best,$column) $swap
        }
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $pivot} {
                continue
            }
            set factor [expr {$matrix($row,$pivot) / $matrix($pivot,$pivot)}]
            for {set column $pivot} {$column <= $size} {incr column} {
                set matrix($row,$column) [expr {$matrix($row,$column) - $factor * $matrix($pivot,$column)}]
            }
        }
    }
    set result {}
    for {set row 0} {$row < $size} {incr row} {
        lappend result [expr {$matrix($row,$size) / $matrix($row,$row)}]
    }
    return $result
}

# Third harmonic of a sine through the transfer of the nine code levels
# A cubic is fitted to the levels against the code scaled to +/-1 at codes 8
# and 0. A sine of amplitude A through y = c0 + c1 x + c2 x^2 + c3 x^3 has a
# fundamental of c1 A + 3/4 c3 A^3 and a third harmonic of c3 A^3 / 4.
proc measure::transfer_hd3 {levels amplitude_dbfs} {
    if {[llength $levels] != 9} {
        error "the transfer needs nine levels, got [llength $levels]"
    }
    set x {}
    for {set code 0} {$code <= 8} {incr code} {
        lappend x [expr {($code - 4) / 4.0}]
    }
    lassign [fit_polynomial $x $levels 3] c0 c1 c2 c3
    set amplitude [expr {pow(10, $amplitude_dbfs / 20.0)}]
    set fundamental [expr {abs($c1 * $amplitude + 0.75 * $c3 * pow($amplitude, 3))}]
    set third [expr {abs(0.25 * $c3 * pow($amplitude, 3))}]
    if {$fundamental <= 0} {
        error "the transfer has no gain"
    }
    return [expr {20 * log10(max($third, 1e-300) / $fundamental)}]
}

# Mean of the output over each cycle that ends at a held read time
proc measure::cycle_averages {times values first_read period count} {
    set averages {}
    for {set k 0} {$k < $count} {incr k} {
        set last [expr {$first_read + $k * $period}]
        lappend averages [time_average $times $values [expr {$last - $period}] $last]
    }
    return $averages
}

# Read the name = value lines that a deck prints into a file
proc measure::read_values {path} {
    if {![file readable $path]} {
        error "no value file $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set values [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq {}} {
            continue
        }
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] || ![string is double -strict $value]} {
            error "$path line $number is not a name = number line: '[string trim $line]'"
        }
        if {[dict exists $values $name]} {
            error "$path holds $name twice"
        }
        dict set values $name $value
    }
    if {[dict size $values] == 0} {
        error "$path holds no value"
    }
    return $values
}

# Named values from a value dictionary, every one of them present
proc measure::pick {values names} {
    set result {}
    foreach name $names {
        if {![dict exists $values $name]} {
            error "no value $name"
        }
        lappend result $name [dict get $values $name]
    }
    return $result
}

# Smallest of a list of names and values, as name and value
proc measure::least {values} {
    set best {}
    set best_value {}
    foreach {name value} $values {
        if {![string is double -strict $value]} {
            error "$name holds '$value', not a number"
        }
        if {$best eq {} || $value < $best_value} {
            set best $name
            set best_value $value
        }
    }
    if {$best eq {}} {
        error "no value to pick from"
    }
    return [list $best $best_value]
}

# Largest of a list of names and values, as name and value
proc measure::most {values} {
    set negated {}
    foreach {name value} $values {
        if {![string is double -strict $value]} {
            error "$name holds '$value', not a number"
        }
        lappend negated $name [expr {-$value}]
    }
    lassign [least $negated] name value
    return [list $name [expr {-$value}]]
}

# Non-overlap gaps and windows of the four clock phases, from the times
# at which each phase crosses half the supply. Each gap runs from the fall
# of one phase to the rise of a phase of the other pair.
proc measure::phase_timing {edges} {
    set names {p1_fall p1d_fall p2_rise p2d_rise p2_fall p2d_fall p1_rise p1d_rise}
    foreach {name time} [pick $edges $names] {
        if {![string is double -strict $time] || $time <= 0} {
            error "the $name edge was not found"
        }
        set $name $time
    }
    set gaps {}
    foreach rise {p2_rise p2d_rise} {
        foreach fall {p1d_fall p1_fall} {
            lappend gaps "$fall to $rise" [expr {[set $rise] - [set $fall]}]
        }
    }
    foreach rise {p1_rise p1d_rise} {
        foreach fall {p2d_fall p2_fall} {
            lappend gaps "$fall to $rise" [expr {[set $rise] - [set $fall]}]
        }
    }
    lassign [least $gaps] place gap
    return [dict create \
        gap_min_ns [expr {$gap * 1e9}] \
        gap_place $place \
        p2d_to_p2_fall_ns [expr {($p2_fall - $p2d_rise) * 1e9}] \
        p1_to_p1d_ns [expr {($p1d_fall - $p1_fall) * 1e9}] \
        p2_to_p2d_ns [expr {($p2d_fall - $p2_fall) * 1e9}]]
}

# Place of a boot switch oxide named as SWITCH_DEVICE_TERMINAL
proc measure::oxide_place {name} {
    if {![regexp {^(low|mid|high)_(x\w+)_(drain|source|body)$} $name -> switch device terminal]} {
        error "'$name' names no boot switch oxide"
    }
    return "xstress_$switch.$device gate to $terminal"
}

# Worst oxide voltage of every boot switch device, as place and voltage
proc measure::worst_oxide {values} {
    if {[dict size $values] == 0} {
        error "no oxide voltage"
    }
    dict for {name value} $values {
        oxide_place $name
        if {![string is double -strict $value] || $value < 0} {
            error "$name holds '$value', not an oxide voltage"
        }
    }
    lassign [most $values] name value
    if {$value <= 0} {
        error "no oxide sees a voltage"
    }
    return [list [oxide_place $name] $value]
}

# Worst gains of the two outputs at a differential swing
# Each swing gives both output levels and both gains, and the gain of the
# output above mid-scale counts for the rising side, the other one for the
# falling side. Returns the least of each side.
proc measure::swing_gains {swings middle} {
    set rising {}
    set falling {}
    set index 0
    foreach swing $swings {
        lassign [pick $swing {level_p level_n gain_p gain_n}] - level_p - level_n - gain_p - gain_n
        if {($level_p - $middle) * ($level_n - $middle) >= 0} {
            error "swing $index does not put the outputs either side of $middle V"
        }
        if {$level_p > $middle} {
            lappend rising $index $gain_p
            lappend falling $index $gain_n
        } else {
            lappend rising $index $gain_n
            lappend falling $index $gain_p
        }
        incr index
    }
    return [list [lindex [least $rising] 1] [lindex [least $falling] 1]]
}

# Time and supply at which a current settles into a band around its mean
# over a final window, the last entry into the band. The current must start
# outside the band, or it was not started from rest.
proc measure::current_entry {times currents supply first last fraction} {
    set final [time_average $times $currents $first $last]
    if {$final <= 0} {
        error "no final current"
    }
    set entry [band_entry $times $currents $final [expr {$fraction * $final}] 1]
    if {$entry <= [lindex $times 0]} {
        error "the current never leaves its band"
    }
    return [list $final $entry [value_at $times $supply $entry]]
}

# First time a sampled trace crosses a level, in either direction,
# interpolated between the samples on each side
proc measure::first_crossing {times values level} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "a crossing needs equal lists of at least two points"
    }
    set previous_time {}
    set previous_value {}
    foreach time $times value $values {
        if {$previous_value ne {} && ($previous_value - $level) * ($value - $level) <= 0 && $previous_value != $value} {
            return [expr {$previous_time + ($level - $previous_value) * ($time - $previous_time) / ($value - $previous_value)}]
        }
        set previous_time $time
        set previous_value $value
    }
    error "the trace never crosses $level"
}

# Latch writes, each bit taken at a capture edge and read at the ends of the
# transfer and sample phases that follow it
proc measure::latch_writes {times supply pattern latches first_capture period writes lead} {
    if {[llength $latches] == 0} {
        error "no latch to read"
    }
    foreach trace [concat [list $supply $pattern] $latches] {
        if {[llength $trace] != [llength $times]} {
            error "a trace holds [llength $trace] points, not [llength $times]"
        }
    }
    set errors 0
    set ones 0
    set zeros 0
    set level_min {}
    set level_place {}
    for {set k 0} {$k < $writes} {incr k} {
        set capture [expr {$first_capture + $k * $period}]
        set bit [expr {[value_at $times $pattern $capture] > 0.5 * [value_at $times $supply $capture]}]
        incr [expr {$bit ? "ones" : "zeros"}]
        set transfer_end [expr {$capture + 0.5 * $period - $lead}]
        set sample_end [expr {$capture + $period - $lead}]
        set latch 0
        foreach trace $latches {
            set level [expr {[value_at $times $trace $transfer_end] / [value_at $times $supply $transfer_end]}]
            set level [expr {$bit ? $level : 1 - $level}]
            if {$level_min eq {} || $level < $level_min} {
                set level_min $level
                set level_place "latch $latch write $k"
            }
            set held [expr {[value_at $times $trace $sample_end] / [value_at $times $supply $sample_end]}]
            if {($bit && $held < 0.9) || (!$bit && $held > 0.1)} {
                incr errors
            }
            incr latch
        }
    }
    if {$ones == 0 || $zeros == 0} {
        error "the pattern writes $ones ones and $zeros zeros, not both"
    }
    return [dict create errors $errors ones $ones zeros $zeros \
        level_min_pct [expr {100.0 * $level_min}] level_place $level_place]
}
