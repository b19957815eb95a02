# Element steps in thermometer mode

source [file join [file dirname [info script]] measure.tcl]

namespace eval elements {
    # Cycles from test_therm to the first thermometer-coded code
    variable synchroniser 2
    # One unit's sigma(dC/C), sw_mm_cmim / (15.66 um + sw_cap_mim_dw)
    variable unit_sigma [expr {4.7e-3 / 15.81}]
}

# Read a test-mode code file, one code a line, "therm" after the codes that
# must be thermometer coded. Returns the codes and the marks (0 or 1).
proc elements::read_plan {path} {
    if {![file readable $path]} {
        error "no code file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set codes {}
    set marks {}
    set number 0
    foreach line $lines {
        incr number
        set fields [split [string trim $line]]
        lassign $fields code mark
        if {[llength $fields] > 2 || ![string is integer -strict $code] || $code < 0 || $code > 8
                || ($mark ne {} && $mark ne "therm")} {
            error "$path line $number holds '$line', not a code with an optional therm mark"
        }
        lappend codes $code
        lappend marks [expr {$mark eq "therm"}]
    }
    if {[llength $codes] == 0} {
        error "$path holds no code"
    }
    return [list $codes $marks]
}

# Thermometer windows as first and last-plus-one code index
proc elements::windows {marks} {
    set result {}
    set start {}
    set count [llength $marks]
    for {set k 0} {$k <= $count} {incr k} {
        set mark [expr {$k < $count ? [lindex $marks $k] : 0}]
        if {$mark && $start eq {}} {
            set start $k
        } elseif {!$mark && $start ne {}} {
            lappend result [list $start $k]
            set start {}
        }
    }
    return $result
}

# Times of the test_therm edges, in cycles, as rise and fall pairs
proc elements::therm_edges {marks} {
    variable synchroniser
    set edges {}
    foreach window [windows $marks] {
        lassign $window start end
        if {$start < $synchroniser + 1} {
            error "a thermometer window starts at code $start, before test_therm can pass its synchroniser"
        }
        lappend edges [expr {$start - $synchroniser}] [expr {$end - $synchroniser}]
    }
    return $edges
}

# Levels of a lossy integrator with a common pole, from its held samples
# Sample n follows y[n] = p y[n-1] + c(code), so for a given pole each
# code's constant is its mean of y[n] - p y[n-1], and the pole that leaves
# the least residual has a closed form. The settled level of code k is then
# c(k) / (1 - p), read without waiting for the decay. The samples are given
# as the previous and present held sample and the code of the transfer.
proc elements::fit_levels {triples} {
    if {[llength $triples] < 3} {
        error "a level fit needs at least three samples"
    }

    # Group by code
    foreach triple $triples {
        lassign $triple previous present code
        lappend group($code) [list $previous $present]
    }

    # Pole from the spread about each code's means
    set cross 0.0
    set square 0.0
    foreach code [array names group] {
        set count [llength $group($code)]
        set mean_previous 0.0
        set mean_present 0.0
        foreach pair $group($code) {
            lassign $pair previous present
            set mean_previous [expr {$mean_previous + $previous / $count}]
            set mean_present [expr {$mean_present + $present / $count}]
        }
        set means($code) [list $mean_previous $mean_present]
        foreach pair $group($code) {
            lassign $pair previous present
            set cross [expr {$cross + ($previous - $mean_previous) * ($present - $mean_present)}]
            set square [expr {$square + pow($previous - $mean_previous, 2)}]
        }
    }
    if {$square < 1e-12} {
        error "the held samples do not move within a code, so the pole cannot be read"
    }
    set pole [expr {$cross / $square}]
    if {$pole <= 0 || $pole >= 0.95} {
        error [format "the fitted pole %.4f is not that of a lossy integrator" $pole]
    }

    # Settled level of each code
    set levels {}
    foreach code [lsort -integer [array names group]] {
        lassign $means($code) mean_previous mean_present
        dict set levels $code [expr {($mean_present - $pole * $mean_previous) / (1 - $pole)}]
    }
    return [list $pole $levels]
}

# Samples of the thermometer windows as previous, present and code
# A held sample is read while the elements sample the next code, and moves
# by about 27 uV for each element that the next code switches. So only a
# sample whose code is also held before and after it is used, and that
# sample's predecessor is clean too. With a hold, only the first hold
# cycles of each code are read, as on a bench that holds each code that long.
proc elements::window_triples {codes marks samples {hold {}}} {
    set latency $measure::latency
    set triples {}
    foreach window [windows $marks] {
        lassign $window start end
        set run 0
        for {set k $start} {$k < $end} {incr k} {
            set run [expr {$k > $start && [lindex $codes $k] == [lindex $codes $k-1] ? $run + 1 : 0}]
            if {$hold ne {} && $run >= $hold - 1} {
                continue
            }
            set code [lindex $codes $k]
            if {$k < 1 || $k + 1 >= [llength $codes] || [lindex $codes $k-1] != $code || [lindex $codes $k+1] != $code} {
                continue
            }
            set sample [expr {$k + $latency}]
            if {$sample >= [llength $samples]} {
                error "code $k has no held sample $latency cycles later"
            }
            lappend triples [list [lindex $samples $sample-1] [lindex $samples $sample] $code]
        }
    }
    if {[llength $triples] == 0} {
        error "the code file has no thermometer window with a code held three cycles"
    }
    return $triples
}

# Step of each element, level k+1 less level k, from codes 0 to 8
proc elements::steps {levels} {
    if {[dict keys $levels] ne {0 1 2 3 4 5 6 7 8}} {
        error "the thermometer window holds codes [dict keys $levels], not 0 to 8"
    }
    set steps {}
    for {set k 0} {$k < 8} {incr k} {
        lappend steps [expr {[dict get $levels [expr {$k + 1}]] - [dict get $levels $k]}]
    }
    return $steps
}

# Smallest and largest step, with their elements
proc elements::extremes {steps} {
    set low 0
    set high 0
    for {set k 1} {$k < [llength $steps]} {incr k} {
        if {[lindex $steps $k] < [lindex $steps $low]} {
            set low $k
        }
        if {[lindex $steps $k] > [lindex $steps $high]} {
            set high $k
        }
    }
    return [list $low [lindex $steps $low] $high [lindex $steps $high]]
}

# Bits read from the analog element inputs, one word a held sample
proc elements::held_bits {table first_read period count threshold} {
    set times [dict get $table time]
    set words {}
    for {set k 0} {$k < $count} {incr k} {
        set time [expr {$first_read + $k * $period}]
        set word 0
        for {set bit 0} {$bit < 8} {incr bit} {
            if {[measure::value_at $times [dict get $table v(d$bit)] $time] > $threshold} {
                set word [expr {$word | (1 << $bit)}]
            }
        }
        lappend words $word
    }
    return $words
}

# Element patterns against the plan
# The encoder updates d on the clock edge that samples a code, so the word
# held at read k belongs to code k-1. A marked code must give the
# thermometer word, and every code after reset must switch on exactly as
# many elements as it asks for. Returns the pattern errors and the codes
# after the last window whose word is not the thermometer one.
proc elements::check_patterns {codes marks words first} {
    set errors 0
    set shaped 0
    set last_window [lindex [windows $marks] end]
    set after [expr {$last_window eq {} ? [llength $codes] : [lindex $last_window 1]}]
    for {set k $first} {$k < [llength $codes]} {incr k} {
        if {$k + 1 >= [llength $words]} {
            error "code $k has no held element word"
        }
        set code [lindex $codes $k]
        set word [lindex $words $k+1]
        set thermometer [expr {(1 << $code) - 1}]
        set ones 0
        for {set bit 0} {$bit < 8} {incr bit} {
            incr ones [expr {($word >> $bit) & 1}]
        }
        if {$ones != $code || ([lindex $marks $k] && $word != $thermometer)} {
            incr errors
        }
        if {$k >= $after && $word != $thermometer} {
            incr shaped
        }
    }
    return [list $errors $shaped]
}

# Element weights from unit capacitances
# Each element moves its P unit's charge onto the P-side damping capacitance
# and its N unit's onto the N side, so its differential weight is
# Cp/CDp + Cn/CDn. Weights are returned relative to their mean.
proc elements::drawn_weights {units damping} {
    foreach side {p n} {
        set total($side) 0.0
        set count 0
        foreach capacitance [dict get $damping $side] {
            set total($side) [expr {$total($side) + $capacitance}]
            incr count
        }
        if {$count != 8} {
            error "the $side side has $count damping capacitors, not 8"
        }
    }
    set weights {}
    for {set k 0} {$k < 8} {incr k} {
        if {![dict exists $units $k p] || ![dict exists $units $k n]} {
            error "element $k has no drawn capacitance on both sides"
        }
        lappend weights [expr {[dict get $units $k p] / $total(p) + [dict get $units $k n] / $total(n)}]
    }
    return [relative $weights]
}

# Values over their mean
proc elements::relative {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / [llength $values]}]
    if {$mean == 0} {
        error "the values have no mean"
    }
    return [lmap value $values {expr {$value / $mean}}]
}

# Sigma of one relative element weight about the mean of eight: two units
# average, and the mean takes one eighth of each element's own error
proc elements::weight_sigma {} {
    variable unit_sigma
    return [expr {$unit_sigma / sqrt(2.0) * sqrt(7.0 / 8.0)}]
}

# Capacitances printed by "show c : capacitance" and by "print" of
# @NAME[capacitance], as a dict by device name
proc elements::read_show {path} {
    if {![file readable $path]} {
        error "no log $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set result {}
    set devices {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[regexp {^@(\S+)\[capacitance\] = (\S+)$} [string trim $line] -> device value]} {
            if {![regexp {^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$} $value]} {
                error "$path gives $device the capacitance '$value'"
            }
            dict set result $device $value
        } elseif {[lindex $fields 0] eq "device"} {
            set devices [lrange $fields 1 end]
        } elseif {[lindex $fields 0] eq "capacitance" && [llength $devices]} {
            set values [lrange $fields 1 end]
            if {[llength $values] != [llength $devices]} {
                error "$path has a capacitance line of [llength $values] values for [llength $devices] devices"
            }
            foreach device $devices value $values {
                if {![regexp {^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$} $value]} {
                    error "$path gives $device the capacitance '$value'"
                }
                dict set result $device $value
            }
            set devices {}
        }
    }
    if {[dict size $result] == 0} {
        error "$path lists no capacitance"
    }
    return $result
}

# Units and damping capacitors of the drawn array and the integrator
# The extracted array names its capacitors by number, so each one's element
# and side come from its top-plate net (xunitK_top_p) in the netlist. Their
# names are short enough to come whole from show, which cuts longer ones.
proc elements::unit_capacitances {netlist shown} {
    if {![file readable $netlist]} {
        error "no netlist $netlist"
    }
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    if {![regexp {(?iw)^\.subckt\s+dac_array\s.*?^\.ends} $text body]} {
        error "$netlist has no dac_array"
    }
    # Take the schematic's names where the array is not extracted
    set units {}
    foreach element {0 1 2 3 4 5 6 7} {
        foreach side {p n} {
            set device "c.xcore.xarray.xunit$element.xcap_$side.c1"
            if {[dict exists $shown $device]} {
                dict set units $element $side [dict get $shown $device]
            }
        }
    }
    foreach line [split $body \n] {
        if {[regexp {(?i)^(x\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s} $line -> name top bottom]} {
            if {![regexp {^xunit([0-7])_(?:top|bot)_([pn])$} $top -> element side]} {
                continue
            }
            set device "c.xcore.xarray.[string tolower $name].c1"
            if {[string length $device] > 21} {
                error "$device is longer than the 21 characters that show prints"
            }
            if {![dict exists $shown $device]} {
                error "the log gives no capacitance for $device"
            }
            if {[dict exists $units $element $side]} {
                error "element $element has two $side units"
            }
            dict set units $element $side [dict get $shown $device]
        }
    }
    set damping {}
    foreach side {p n} {
        set values {}
        for {set k 0} {$k < 8} {incr k} {
            set device "c.xcore.xintegrator.xdamping.xcap_$side$k.c1"
            if {![dict exists $shown $device]} {
                error "the log gives no capacitance for $device"
            }
            lappend values [dict get $shown $device]
        }
        dict set damping $side $values
    }
    return [list $units $damping]
}

# Recovered less drawn weight differences between two samples, in sigma of a
# difference of two element weights. Each sample is a list of rows of
# element, step, recovered weight, drawn weight and difference.
proc elements::sample_difference {first second} {
    if {[llength $first] != 8 || [llength $second] != 8} {
        error "each sample needs eight elements"
    }
    set scale [expr {[weight_sigma] * sqrt(2.0)}]
    set result {}
    foreach a $first b $second {
        set recovered [expr {[lindex $a 2] - [lindex $b 2]}]
        set drawn [expr {[lindex $a 3] - [lindex $b 3]}]
        lappend result [list $recovered $drawn [expr {($recovered - $drawn) / $scale}]]
    }
    return $result
}
