# Real-number model bench

foreach script {measure.tcl post_noise.tcl model_decks.tcl model_spectrum.tcl} {
    source [file join [file dirname [file normalize [info script]]] $script]
}

namespace eval model {
    variable period 325.52e-9
    variable half 162.76e-9
    variable reference 0.8
    variable oversampling 76.8
    variable boltzmann 1.380649e-23
    variable levels {-0.8 -0.6 -0.4 -0.2 0 0.2 0.4 0.6 0.8}
    # The step: code 4 with alternate elements at 1, then code 8 from this cycle on
    variable step_cycle 8
    variable step_cycles 13
    variable tone_bin 21
}

# Transfer charges and frozen-array charges from the capacitance deck's log
proc model::read_charges {text} {
    set charges {}
    foreach line [split $text \n] {
        if {[regexp {^((?:charge|element)_[pn]_\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value] || $value != $value} {
                error "$name is '$value', not a number"
            }
            dict set charges $name $value
        }
    }
    set names {}
    foreach side {p n} {
        foreach run {0 1 apart} {
            lappend names charge_${side}_$run
        }
        foreach element {none 0 1 2 3 4 5 6 7} {
            foreach top {transfer sample} {
                lappend names element_${side}_${element}_$top
            }
        }
    }
    foreach name $names {
        if {![dict exists $charges $name]} {
            error "no $name in the capacitance log"
        }
    }
    return $charges
}

# Unit capacitances and CD from the charges
# Each element's linear charge is its AC change from the run with every bit
# at 0, in the transfer configuration less the sample configuration. Setting
# a bit raises the P bottom plate and lowers the N one by 0.8 V before the
# transfer gives it back, so the transfer charge has the opposite sign. The
# transients' eight-element charge less the AC sum is shared equally, and CD
# is the transfer charge of a 0.4 V output difference.
proc model::capacitances {charges} {
    variable reference
    set result {}
    foreach side {p n} {
        set linear {}
        foreach element {0 1 2 3 4 5 6 7} {
            set transfer [expr {[dict get $charges element_${side}_${element}_transfer] \
                - [dict get $charges element_${side}_none_transfer]}]
            set sample [expr {[dict get $charges element_${side}_${element}_sample] \
                - [dict get $charges element_${side}_none_sample]}]
            lappend linear [expr {$sample - $transfer}]
        }
        set total [expr {[dict get $charges charge_${side}_1] - [dict get $charges charge_${side}_0]}]
        set signs [lsort -unique [lmap moved [linsert $linear 0 $total] {expr {$moved > 0}}]]
        if {[llength $signs] != 1} {
            error "the elements of side $side move charge both ways"
        }
        set common [expr {($total - [tcl::mathop::+ {*}$linear]) / 8.0}]
        if {abs($common) > 2e-3 * abs($total) / 8.0} {
            error [format "the transfer charge of side %s is %.3g C a unit off its AC charge" $side $common]
        }
        dict set result common_$side [expr {($total > 0 ? $common : -$common) / $reference}]
        dict set result cu_$side [lmap moved $linear {expr {abs($moved + $common) / $reference}}]
        dict set result cd_$side [expr {abs([dict get $charges charge_${side}_apart] \
            - [dict get $charges charge_${side}_0]) / 0.4}]
    }
    foreach unit [concat [dict get $result cu_p] [dict get $result cu_n]] {
        if {$unit < 0.4e-12 || $unit > 0.6e-12} {
            error [format "a unit delivers %.4g F, not about 0.5 pF" $unit]
        }
    }
    foreach name {cd_p cd_n} {
        if {[dict get $result $name] < 3e-12 || [dict get $result $name] > 5e-12} {
            error [format "%s is %.4g F, not about 4 pF" $name [dict get $result $name]]
        }
    }
    return $result
}

# CF of each side from the feedback deck's log
proc model::read_feedback {text} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^feedback_([pn])\s*=\s*(\S+)\s*$} $line -> side value]} {
            if {![string is double -strict $value] || !($value >= 6e-12 && $value <= 10e-12)} {
                error "CF of side $side is '$value', not about 8 pF"
            }
            dict set result cf_$side $value
        }
    }
    foreach side {p n} {
        if {![dict exists $result cf_$side]} {
            error "no CF for side $side"
        }
    }
    return $result
}

# OTA gain at each differential output level from the amplifier deck's log
proc model::read_gains {text levels} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^gain (\S+) (\S+) (\S+)\s*$} $line -> asked level gain]} {
            foreach value [list $level $gain] {
                if {![string is double -strict $value]} {
                    error "gain line '$line' holds '$value', not a number"
                }
            }
            # A sample's offset moves the level a little, and the fit takes the level reached
            if {abs($level - $asked) > 0.05} {
                error "the output reached $level V, not $asked V"
            }
            if {!($gain >= 10)} {
                error "the gain at $level V is $gain"
            }
            lappend found $level $gain
        }
    }
    if {[llength $found] != 2 * [llength $levels]} {
        error "[expr {[llength $found] / 2}] gains read, not [llength $levels]"
    }
    return $found
}

# Input that holds each output level, g(v) = sum c_k v^(k+1), from 1/A(v)
proc model::amplifier_input {pairs} {
    set levels {}
    set inverse {}
    foreach {level gain} $pairs {
        lappend levels $level
        lappend inverse [expr {1.0 / $gain}]
    }
    set coefficients {}
    set power 1
    foreach a [measure::fit_polynomial $levels $inverse 4] {
        lappend coefficients [expr {$a / $power}]
        incr power
    }
    return $coefficients
}

# Held differential output at the end of each sample phase
proc model::held {table count} {
    variable period
    variable half
    set times [dict get $table time]
    set difference [measure::difference [dict get $table v(check_outp)] [dict get $table v(check_outn)]]
    return [measure::held_samples $times $difference [expr {$half - 2e-9}] $period $count]
}

# Share of a transfer left unsettled at the end of the transfer phase
# Three points 20 ns apart at the end of the phase give the decay ratio and
# the rest of a geometric tail. A tail that is not a clean decay is below the
# simulator's resolution and is taken as its last difference.
proc model::settling {table cycle start_level} {
    variable period
    set times [dict get $table time]
    set difference [measure::difference [dict get $table v(check_outp)] [dict get $table v(check_outn)]]
    set last [expr {($cycle + 1) * $period - 3e-9}]
    set values {}
    foreach offset {40e-9 20e-9 0} {
        lappend values [measure::value_at $times $difference [expr {$last - $offset}]]
    }
    lassign $values v1 v2 v3
    set step [expr {$v3 - $start_level}]
    if {abs($step) < 1e-3} {
        error "the transfer phase of cycle $cycle shows no step"
    }
    set d1 [expr {$v2 - $v1}]
    set d2 [expr {$v3 - $v2}]
    if {$d1 != 0 && $d2 / $d1 > 0 && $d2 / $d1 < 1} {
        set ratio [expr {$d2 / $d1}]
        set rest [expr {$d2 * $ratio / (1 - $ratio)}]
    } else {
        set rest $d2
    }
    return [expr {abs($rest / $step)}]
}

# Worst error of the model's steps against the transistors', in percent
proc model::step_error {start transistor model_start model} {
    if {[llength $transistor] != [llength $model] || [llength $model] == 0} {
        error "the model and transistor steps differ in count"
    }
    set worst {}
    foreach a $transistor b $model {
        set step [expr {$a - $start}]
        if {abs($step) < 1e-3} {
            error "a transistor step of [format %.3g $step] V is too small to compare"
        }
        set error [expr {100.0 * (($b - $model_start) - $step) / $step}]
        if {$worst eq {} || abs($error) > abs($worst)} {
            set worst $error
        }
    }
    return $worst
}

# Constant offset a transfer that best fits the model to the transistor levels
# Each level j transfers after the start carries sum p^i, i < j, of the offset.
proc model::step_offset {transistor model pole} {
    if {[llength $transistor] != [llength $model] || [llength $model] == 0} {
        error "the model and transistor levels differ in count"
    }
    set numerator 0.0
    set denominator 0.0
    set weight 0.0
    set power 1.0
    foreach a $transistor b $model {
        set weight [expr {$weight + $power}]
        set power [expr {$power * $pole}]
        set numerator [expr {$numerator + ($a - $b) * $weight}]
        set denominator [expr {$denominator + $weight * $weight}]
    }
    return [expr {$numerator / $denominator}]
}

# Held levels that the step model prints
proc model::read_model_held {text count} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^held (\d+) (\S+)\s*$} $line -> cycle value]} {
            if {![string is double -strict $value]} {
                error "model held level '$value' is not a number"
            }
            lappend result $value
        }
    }
    if {[llength $result] != $count} {
        error "the step model printed [llength $result] levels, not $count"
    }
    return $result
}

# White and 1/f noise at the output from the frozen-phase figures
# Each phase's sampled thermal part adds. The 1/f part is slow, so the
# switched loop passes it with (CS + CD)/CD. The frozen transfer phase passes
# it with 1/beta and the frozen sample phase with about 1, so each phase gives
# an input-referred estimate and the larger is taken.
proc model::noise_terms {figures cs cf cd} {
    foreach name {thermal_uv_phi1 thermal_uv_phi2 flicker_uv_phi1 flicker_uv_phi2} {
        if {![dict exists $figures $name]} {
            error "no $name figure"
        }
    }
    set thermal [expr {hypot([dict get $figures thermal_uv_phi1], [dict get $figures thermal_uv_phi2]) * 1e-6}]
    set beta [expr {($cf + $cd) / ($cf + $cd + $cs)}]
    set input [expr {max([dict get $figures flicker_uv_phi2] * $beta, [dict get $figures flicker_uv_phi1]) * 1e-6}]
    set flicker [expr {$input * ($cs + $cd) / $cd}]
    return [list $thermal $flicker]
}

# Sampled kT/C of CS and CD at the output, in band
proc model::ktc {cs temperature} {
    variable boltzmann
    variable oversampling
    return [expr {sqrt(8 * $boltzmann * ($temperature + 273.15) / ($cs * $oversampling))}]
}

# Parameter file of the SV model
proc model::write_parameters {path caps amplifier settling ktc thermal flicker averaged seed} {
    set channel [open $path w]
    foreach side {p n} {
        set k 0
        foreach unit [dict get $caps cu_$side] {
            puts $channel [format "cu_%s%d %.9e" $side $k $unit]
            incr k
        }
    }
    puts $channel [format "cf %.9e" [expr {([dict get $caps cf_p] + [dict get $caps cf_n]) / 2}]]
    puts $channel [format "cd %.9e" [expr {([dict get $caps cd_p] + [dict get $caps cd_n]) / 2}]]
    set k 0
    foreach coefficient $amplifier {
        puts $channel [format "ota%d %.9e" $k $coefficient]
        incr k
    }
    puts $channel [format "settling %.9e" $settling]
    puts $channel [format "ktc_rms %.9e" $ktc]
    puts $channel [format "thermal_rms %.9e" $thermal]
    puts $channel [format "flicker_rms %.9e" $flicker]
    set k 0
    foreach value $averaged {
        puts $channel [format "averaged_error%d %.9e" $k $value]
        incr k
    }
    puts $channel "seed $seed"
    close $channel
}

# CPU seconds of this process so far
proc model::own_cpu {} {
    set channel [open /proc/[pid]/stat r]
    set fields [split [lindex [split [read $channel] )] 1]]
    close $channel
    return [expr {([lindex $fields 12] + [lindex $fields 13]) / 100.0}]
}

# Run a program in the bench folder and return its output, with its CPU time
# It runs from that folder too, so a file that a deck writes by a bare name stays there.
proc model::run {name command} {
    set directory $::env(SIGNOFF_DIR)
    set timing [file join $directory $name.time]
    set log [file join $directory $name.log]
    set here [pwd]
    cd $directory
    set failed [catch {exec /usr/bin/time -f "%U %S" -o $timing {*}$command >$log 2>@1} message]
    cd $here
    if {$failed} {
        error "$name failed: [lindex [split $message \n] 0] (see $log)"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set channel [open $timing r]
    lassign [read $channel] user system
    close $channel
    return [list $text [expr {$user + $system}]]
}

# Write and run one ngspice deck
proc model::simulate {name text} {
    set directory $::env(SIGNOFF_DIR)
    set deck [file join $directory $name.sp]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
    lassign [run $name [list ngspice -b $deck]] log cpu
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error|simulation\(s\) aborted|no such vector|measure .* failed|timestep too small} $line]} {
            error "$name: $line"
        }
    }
    puts [format "model: %s deck done, %.1f s CPU" $name $cpu]
    return $log
}

# Block figures shared by both benches
proc model::block_figures {root} {
    variable levels
    variable step_cycle
    variable step_cycles

    # Capacitances as delivered charge, linear part from AC
    set log [simulate capacitance [decks::capacitance $root]]
    set caps [capacitances [read_charges $log]]
    set log [simulate feedback [decks::feedback $root]]
    set caps [dict merge $caps [read_feedback $log]]
    set spread {}
    foreach unit [concat [dict get $caps cu_p] [dict get $caps cu_n]] {
        lappend spread $unit
    }
    set mean [expr {[tcl::mathop::+ {*}$spread] / 16.0}]
    set deviation 0.0
    foreach unit $spread {
        set deviation [expr {$deviation + ($unit - $mean) ** 2 / 15.0}]
    }
    set unit_sigma [expr {100.0 * sqrt($deviation) / $mean}]
    puts [format "model: mean unit %.5f pF, spread %.4f %%, CF %.4f / %.4f pF, CD %.4f / %.4f pF" \
        [expr {$mean * 1e12}] $unit_sigma \
        [expr {[dict get $caps cf_p] * 1e12}] [expr {[dict get $caps cf_n] * 1e12}] \
        [expr {[dict get $caps cd_p] * 1e12}] [expr {[dict get $caps cd_n] * 1e12}]]
    puts [format "model: units %s pF" [join [lmap unit $spread {format %.6f [expr {$unit * 1e12}]}] " "]]
    puts [format "model: transfer charge less AC charge %+.4f / %+.4f fF a unit" \
        [expr {[dict get $caps common_p] * 1e15}] [expr {[dict get $caps common_n] * 1e15}]]

    # OTA static gain against output level
    set log [simulate amplifier [decks::amplifier $root $levels]]
    set gains [read_gains $log $levels]
    foreach {level gain} $gains {
        puts [format "model: OTA gain %.1f dB at %+.2f V" [expr {20 * log10($gain)}] $level]
    }
    set amplifier [amplifier_input $gains]

    # Noise of each frozen phase
    set log [simulate noise [decks::noise $root]]
    if {[string match "*a check failed*" $log]} {
        error "the noise deck's operating point checks failed"
    }
    check_walk $log
    set noise [noise::read_figures [file join $::env(SIGNOFF_DIR) noise.log]]

    return [dict create caps $caps amplifier $amplifier noise $noise unit_sigma $unit_sigma]
}

# Averaged less held output against code, settled
# Window j ends at held read j and holds the transfer of cycle j - 1. Its
# averaged less held difference carries the code's own error and a part of
# the step h[j] - h[j-1] that is still settling. Each code starts near its
# level, so the steps are small, and the step part is fitted over every code
# from window 2 on and removed. Runs maps each code to its held and averaged
# levels.
proc model::averaged_errors {runs} {
    if {[lsort -integer [dict keys $runs]] ne {0 1 2 3 4 5 6 7 8}} {
        error "the runs hold codes [lsort -integer [dict keys $runs]], not 0 to 8"
    }
    set numerator 0.0
    set denominator 0.0
    set means {}
    dict for {code run} $runs {
        lassign $run held averaged
        if {[llength $held] != [llength $averaged] || [llength $held] < 4} {
            error "code $code has [llength $held] held and [llength $averaged] averaged levels"
        }
        set pairs {}
        for {set j 2} {$j < [llength $held]} {incr j} {
            lappend pairs [list [expr {[lindex $averaged $j] - [lindex $held $j]}] \
                [expr {[lindex $held $j] - [lindex $held $j-1]}]]
        }
        set count [llength $pairs]
        set mean_difference [expr {[tcl::mathop::+ {*}[lmap pair $pairs {lindex $pair 0}]] / $count}]
        set mean_step [expr {[tcl::mathop::+ {*}[lmap pair $pairs {lindex $pair 1}]] / $count}]
        dict set means $code [list $mean_difference $mean_step]
        foreach pair $pairs {
            lassign $pair difference step
            set numerator [expr {$numerator + ($difference - $mean_difference) * ($step - $mean_step)}]
            set denominator [expr {$denominator + ($step - $mean_step) ** 2}]
        }
    }
    set slope [expr {$denominator > 0 ? $numerator / $denominator : 0.0}]
    set result {}
    for {set code 0} {$code <= 8} {incr code} {
        lassign [dict get $means $code] mean_difference mean_step
        lappend result [expr {$mean_difference - $slope * $mean_step}]
    }
    return $result
}

# Starting point of an integrator deck
proc model::check_walk {log {tolerance 1e-3}} {
    if {[string match "*walk failed*" $log]} {
        error "the integrator deck could not walk its outputs to zero differential"
    }
    set starts [regexp -all -inline {walk start (\S+) (\S+)} $log]
    if {[llength $starts] == 0} {
        error "the integrator deck printed no starting point"
    }
    foreach {line differential common} $starts {
        if {![string is double -strict $differential] || ![string is double -strict $common]} {
            error "the integrator deck printed '$line'"
        }
        if {abs($differential) > $tolerance || abs($common - 0.9) > 10e-3} {
            error "the integrator deck starts $differential V off its level and at $common V common mode"
        }
        puts [format "model: integrator deck starts %+.2e V off its level, %.4f V common mode" $differential $common]
    }
}

# Step patterns: alternate elements at 1, the others set from the step cycle
proc model::step_patterns {} {
    variable step_cycle
    variable step_cycles
    set patterns {}
    for {set k 0} {$k < 8} {incr k} {
        set bits {}
        for {set cycle 0} {$cycle < $step_cycles} {incr cycle} {
            lappend bits [expr {$k % 2 == 0 || $cycle >= $step_cycle ? 1 : 0}]
        }
        lappend patterns $bits
    }
    return $patterns
}

# Period-averaged output mode from held cycles at codes 0 to 8
# The averaged deck has no separate step, so its model leaves the settling
# error out, which the held bench shows to be under a part per million.
proc model::averaged {root figures settling ktc thermal flicker seed parameters} {
    variable period
    variable half
    variable tone_bin
    set directory $::env(SIGNOFF_DIR)
    set cycles 6
    set patterns [lrepeat 8 {1 1}]
    set log [simulate averaged [decks::integrator $root $patterns {} [decks::averaged $root $directory $cycles]]]
    # The full-scale codes walk only to within a few millivolts, which the settling fit takes up
    check_walk $log 10e-3
    set runs {}
    for {set code 0} {$code <= 8} {incr code} {
        set table [measure::read_table [file join $directory averaged_$code.dat] {time v(check_outp) v(check_outn)}]
        set times [dict get $table time]
        set difference [measure::difference [dict get $table v(check_outp)] [dict get $table v(check_outn)]]
        set held [measure::held_samples $times $difference [expr {$half - 2e-9}] $period $cycles]
        set averaged [linsert [measure::cycle_averages $times $difference [expr {$half - 2e-9 + $period}] \
            $period [expr {$cycles - 1}]] 0 [lindex $held 0]]
        dict set runs $code [list $held $averaged]
    }
    set errors [averaged_errors $runs]
    set code 0
    foreach error $errors {
        puts [format "model: code %d averaged less held %+.1f uV" $code [expr {$error * 1e6}]]
        incr code
    }
    write_parameters $parameters [dict get $figures caps] [dict get $figures amplifier] $settling \
        $ktc $thermal $flicker $errors $seed
    set output [file join $directory model_output.dat]
    lassign [run model_run [list vvp -n [file join $root build model model_tb.vvp] +params=$parameters \
        +out=$output +bin=$tone_bin +mode=averaged]] log cpu
    puts [format "model: SV model run in the averaged mode done, %.1f s CPU" $cpu]
    set columns [spectrum::read_columns $output {shaped_noisy}]
    lassign [spectrum::sndr [dict get $columns shaped_noisy] $tone_bin] sndr error_rms
    puts [format "model: averaged output, in-band error %.2f uV rms, OTA noise from .noise (an estimate)" \
        [expr {$error_rms * 1e6}]]
    puts [format "averaged_sndr_db = %.3f" $sndr]
    puts [format "averaged_error_code8_uv = %.2f" [expr {[lindex $errors 8] * 1e6}]]
    puts [format "averaged_error_code0_uv = %.2f" [expr {[lindex $errors 0] * 1e6}]]
}

proc model::main {mode} {
    variable step_cycle
    variable step_cycles
    variable tone_bin
    variable reference
    set root [pwd]
    set directory $::env(SIGNOFF_DIR)
    set seed [expr {[string is integer -strict $::env(SIGNOFF_SEED)] ? $::env(SIGNOFF_SEED) : 0}]
    if {$mode ni {held averaged}} {
        error "the mode is '$mode', not held or averaged"
    }
    foreach program {model_tb step_tb} {
        if {![file exists [file join $root build model $program.vvp]]} {
            error "no build/model/$program.vvp, run make model first"
        }
    }
    puts "model: corner $::env(SIGNOFF_CORNER), seed $seed"

    set figures [block_figures $root]
    set caps [dict get $figures caps]
    set cs [expr {([tcl::mathop::+ {*}[dict get $caps cu_p]] + [tcl::mathop::+ {*}[dict get $caps cu_n]]) / 2}]
    set cf [expr {([dict get $caps cf_p] + [dict get $caps cf_n]) / 2}]
    set cd [expr {([dict get $caps cd_p] + [dict get $caps cd_n]) / 2}]
    set settling_default 0.0

    # Noise terms at the output
    lassign [noise_terms [dict get $figures noise] $cs $cf $cd] thermal flicker
    set ktc [ktc $cs $::env(SIGNOFF_TEMP)]
    set parameters [file join $directory model_params.txt]

    if {$mode eq "averaged"} {
        averaged $root $figures $settling_default $ktc $thermal $flicker $seed $parameters
        return
    }

    # Transistor step of the integrator and array
    set data [file join $directory step.dat]
    set log [simulate step [decks::integrator $root [step_patterns] $data]]
    check_walk $log
    set table [measure::read_table $data {time v(check_outp) v(check_outn)}]
    set held [held $table $step_cycles]
    set start [lindex $held $step_cycle]
    set settling [settling $table $step_cycle $start]
    puts [format "model: transistor held levels %s V" [join [lmap value $held {format %+.5f $value}] " "]]
    puts [format "model: settling leaves %.3g of the step" $settling]

    set averaged [lrepeat 9 0.0]

    # Model parameters
    write_parameters $parameters $caps [dict get $figures amplifier] $settling $ktc $thermal $flicker $averaged $seed

    # Model step from the block figures, on the transistor run's bits and start
    # A sample's offsets add a constant charge to every transfer, which is fitted
    # to the cycles before the step and then given to the model.
    set words [file join $directory step_words.txt]
    set channel [open $words w]
    puts -nonewline $channel [string repeat "55\n" $step_cycle][string repeat "ff\n" [expr {$step_cycles - 1 - $step_cycle}]]
    close $channel
    set count [expr {$step_cycles - 1}]
    set program [file join $root build model step_tb.vvp]
    lassign [run step_model [list vvp -n $program +params=$parameters +words=$words +start=[lindex $held 0]]] log cpu
    set offset [step_offset [lrange $held 1 $step_cycle] [lrange [read_model_held $log $count] 0 $step_cycle-1] [expr {$cf / ($cf + $cd)}]]
    lassign [run step_model [list vvp -n $program +params=$parameters +words=$words +start=[lindex $held 0] \
        +offset=$offset]] log more
    set model_held [read_model_held $log $count]
    set model_start [lindex $model_held $step_cycle-1]
    set step_error [step_error $start [lrange $held [expr {$step_cycle + 1}] end] $model_start [lrange $model_held $step_cycle end]]
    puts [format "model: offset %.1f uV a transfer, model held levels %s V, %.1f s CPU" [expr {$offset * 1e6}] \
        [join [lmap value $model_held {format %+.5f $value}] " "] [expr {$cpu + $more}]]

    # Spectrum run
    set output [file join $directory model_output.dat]
    lassign [run model_run [list vvp -n [file join $root build model model_tb.vvp] +params=$parameters \
        +out=$output +bin=$tone_bin]] log cpu
    puts [format "model: SV model run done, %.1f s CPU" $cpu]
    set start_cpu [own_cpu]
    set columns [spectrum::read_columns $output {shaped_noisy thermometer_noisy shaped_drawn shaped_ideal \
        thermometer_drawn thermometer_ideal shaped_linear}]
    lassign [spectrum::sndr [dict get $columns shaped_noisy] $tone_bin] sndr error_rms amplitude
    lassign [spectrum::shaping_gain [dict get $columns shaped_drawn] [dict get $columns shaped_ideal] \
        [dict get $columns thermometer_drawn] [dict get $columns thermometer_ideal]] shaping shaped_mismatch thermometer_mismatch
    # The tone's own bins are left out, because settling shifts its phase, which is no distortion
    set distortion [spectrum::inband_rms [spectrum::residual [dict get $columns shaped_ideal] \
        [dict get $columns shaped_linear]] $tone_bin]
    lassign [spectrum::sndr [dict get $columns shaped_linear] $tone_bin] quantisation_sndr quantisation
    set noise [spectrum::inband_rms [spectrum::residual [dict get $columns shaped_noisy] \
        [dict get $columns shaped_drawn]]]

    # Spectrum for the datasheet
    set shaped_dbfs [spectrum::dbfs [dict get $columns shaped_noisy]]
    set thermometer_dbfs [spectrum::dbfs [dict get $columns thermometer_noisy]]
    set count [llength [dict get $columns shaped_noisy]]
    set channel [open [file join $directory spectrum.dat] w]
    puts $channel "# frequency_hz shaped_dbfs thermometer_dbfs, model, held output, .noise estimate of the OTA noise"
    set bin 1
    foreach a $shaped_dbfs b $thermometer_dbfs {
        puts $channel [format "%.3f %.3f %.3f" [expr {$bin * $spectrum::rate / $count}] $a $b]
        incr bin
    }
    close $channel
    puts [format "model: spectra done, %.1f s CPU in Tcl" [expr {[own_cpu] - $start_cpu}]]

    # Figures
    puts [format "model: tone %.4f V peak, in-band error %.2f uV rms, OTA noise from .noise (an estimate)" \
        $amplitude [expr {$error_rms * 1e6}]]
    puts [format "sndr_db = %.3f" $sndr]
    puts [format "shaping_gain_db = %.3f" $shaping]
    puts [format "step_error_pct = %.4f" $step_error]
    puts [format "ktc_uv = %.3f" [expr {$ktc * 1e6}]]
    puts [format "ota_noise_estimate_uv = %.3f" [expr {hypot($thermal, $flicker) * 1e6}]]
    puts [format "ota_thermal_estimate_uv = %.3f" [expr {$thermal * 1e6}]]
    puts [format "ota_flicker_estimate_uv = %.3f" [expr {$flicker * 1e6}]]
    puts [format "noise_in_spectrum_uv = %.3f" [expr {$noise * 1e6}]]
    puts [format "distortion_uv = %.3f" [expr {$distortion * 1e6}]]
    puts [format "shaped_mismatch_uv = %.4f" [expr {$shaped_mismatch * 1e6}]]
    puts [format "thermometer_mismatch_uv = %.4f" [expr {$thermometer_mismatch * 1e6}]]
    puts [format "quantisation_uv = %.3f" [expr {$quantisation * 1e6}]]
    puts [format "error_uv = %.3f" [expr {$error_rms * 1e6}]]
    puts [format "unit_sigma_pct = %.5f" [dict get $figures unit_sigma]]
    puts [format "settling_ppm = %.4g" [expr {$settling * 1e6}]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {model::main [lindex $argv 0]} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
