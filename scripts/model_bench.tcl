# Real-number model bench

foreach script {measure.tcl post_noise.tcl model_decks.tcl model_spectrum.tcl} {
    source [file join [file dirname [file normalize [info script]]] $script]
}

namespace eval model {
    variable period 325.52e-9
    variable half 162.76e-9
    variable reference 0.8
    variable levels {-0.8 -0.6 -0.4 -0.2 0 0.2 0.4 0.6 0.8}
    # The step: code 4 with alternate elements at 1, then code 8 from this cycle on
    variable step_cycle 8
    variable step_cycles 13
    variable tone_bin 21
    # CPU of every tool that the bench ran
    variable tool_cpu 0.0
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
        foreach run {0 1} {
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

# Unit capacitances from the charges
# Each element's linear charge is its AC change from the run with every bit
# at 0, in the transfer configuration less the sample configuration. Setting
# a bit raises the P bottom plate and lowers the N one by 0.8 V before the
# transfer gives it back, so the transfer charge has the opposite sign. The
# transients' eight-element charge less the AC sum is shared equally.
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
    }
    foreach unit [concat [dict get $result cu_p] [dict get $result cu_n]] {
        if {$unit < 0.4e-12 || $unit > 0.6e-12} {
            error [format "a unit delivers %.4g F, not about 0.5 pF" $unit]
        }
    }
    return $result
}

# CF and CD of each side from an integrator deck's log
# Phi1 gives CF alone and phi2 gives CF + CD.
proc model::read_feedback {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^(feedback|transfer)_([pn])\s*=\s*(\S+)\s*$} $line -> kind side value]} {
            if {![string is double -strict $value]} {
                error "$kind $side is '$value', not a capacitance"
            }
            dict set found ${kind}_$side $value
        }
    }
    set result {}
    foreach side {p n} {
        foreach kind {feedback transfer} {
            if {![dict exists $found ${kind}_$side]} {
                error "no $kind capacitance for side $side"
            }
        }
        set cf [dict get $found feedback_$side]
        set cd [expr {[dict get $found transfer_$side] - $cf}]
        if {!($cf >= 6e-12 && $cf <= 10e-12)} {
            error [format "CF of side %s is %.4g F, not about 8 pF" $side $cf]
        }
        if {!($cd >= 3e-12 && $cd <= 5e-12)} {
            error [format "CD of side %s is %.4g F, not about 4 pF" $side $cd]
        }
        dict set result cf_$side $cf
        dict set result cd_$side $cd
    }
    return $result
}

# Drawn values that a deck printed, by name
proc model::read_draws {text names} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^draw (\S+) (\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "drawn value $name is '$value', not a number"
            }
            dict set result $name $value
        }
    }
    foreach name $names {
        if {![dict exists $result $name]} {
            error "the deck printed no drawn $name"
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

# Noise sources of the SV model and their expected in-band power
# The thermal figures are whole-band variance over OSR, so the model takes
# them back to a whole-band rms at its own rate.
proc model::noise_sources {figures cs cf cd temperature} {
    set line [noise::ota_line $figures $cs $cf $cd]
    set whole [expr {sqrt($noise::oversampling) * 1e-6}]
    set ktc [noise::ktc $cs $cd $temperature]
    return [dict create \
        charge_rms [noise::ktc_charge $cs $cd $temperature] \
        state_rms [expr {[dict get $figures thermal_uv_phi2] * $whole}] \
        readout_rms [expr {[dict get $figures thermal_uv_phi1] * $whole}] \
        flicker_rms [expr {[dict get $line flicker] / [dict get $line loop] * 1e-6}] \
        ktc $ktc line $line \
        power [expr {$ktc ** 2 + ([dict get $line total] * 1e-6) ** 2}]]
}

# Parameter file of the SV model
proc model::write_parameters {path caps amplifier settling sources held averaged seed} {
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
    foreach name {charge_rms state_rms readout_rms flicker_rms} {
        puts $channel [format "%s %.9e" $name [dict get $sources $name]]
    }
    foreach name {held_error averaged_error} values [list $held $averaged] {
        if {[llength $values] != 9} {
            error "$name has [llength $values] codes, not 9"
        }
        set k 0
        foreach value $values {
            puts $channel [format "%s%d %.9e" $name $k $value]
            incr k
        }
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
# It runs from that folder too, so a file that a deck writes by a bare name
# stays there. Its messages go to a file of their own, because ngspice writes
# them unbuffered into the middle of its printed lines.
proc model::run {name command} {
    set directory $::env(SIGNOFF_DIR)
    set timing [file join $directory $name.time]
    set log [file join $directory $name.log]
    set messages [file join $directory $name.err]
    set here [pwd]
    cd $directory
    set failed [catch {exec /usr/bin/time -f "%U %S" -o $timing {*}$command >$log 2>$messages} message]
    cd $here
    if {$failed} {
        error "$name failed: [lindex [split $message \n] 0] (see $log and $messages)"
    }
    set text {}
    foreach path [list $log $messages] {
        set channel [open $path r]
        append text [read $channel]
        close $channel
    }
    set channel [open $timing r]
    lassign [read $channel] user system
    close $channel
    variable tool_cpu
    set tool_cpu [expr {$tool_cpu + $user + $system}]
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

# Unit capacitances, shared by both benches
proc model::block_figures {root} {

    # Capacitances as delivered charge, linear part from AC
    set log [simulate capacitance [decks::capacitance $root]]
    set caps [capacitances [read_charges $log]]
    show_draws capacitance $log unit
    set spread [concat [dict get $caps cu_p] [dict get $caps cu_n]]
    set mean [expr {[tcl::mathop::+ {*}$spread] / 16.0}]
    set deviation 0.0
    foreach unit $spread {
        set deviation [expr {$deviation + ($unit - $mean) ** 2 / 15.0}]
    }
    set unit_sigma [expr {100.0 * sqrt($deviation) / $mean}]
    puts [format "model: mean unit %.5f pF, spread %.4f %%" [expr {$mean * 1e12}] $unit_sigma]
    puts [format "model: units %s pF" [join [lmap unit $spread {format %.6f [expr {$unit * 1e12}]}] " "]]
    puts [format "model: transfer charge less AC charge %+.4f / %+.4f fF a unit" \
        [expr {[dict get $caps common_p] * 1e15}] [expr {[dict get $caps common_n] * 1e15}]]

    return [dict create caps $caps unit_sigma $unit_sigma]
}

# Noise of each frozen phase from an integrator deck's log
proc model::noise_figures {name log} {
    if {[string match "*a check failed*" $log]} {
        error "the $name deck's operating point checks for the noise runs failed"
    }
    return [noise::read_figures [file join $::env(SIGNOFF_DIR) $name.log]]
}

# Print the drawn values that a deck read
proc model::show_draws {name log {names {unit feedback damping input_pair}}} {
    set draws [read_draws $log $names]
    set text {}
    dict for {key value} $draws {
        lappend text [format "%s %.6g" $key $value]
    }
    puts "model: $name deck reads [join $text {, }]"
    return $draws
}

# OTA curve, CF and CD from an integrator deck's own instances
proc model::integrator_figures {log caps} {
    variable levels
    set gains [read_gains $log $levels]
    foreach {level gain} $gains {
        puts [format "model: OTA gain %.1f dB at %+.2f V" [expr {20 * log10($gain)}] $level]
    }
    set caps [dict merge $caps [read_feedback $log]]
    puts [format "model: CF %.4f / %.4f pF, CD %.4f / %.4f pF" \
        [expr {[dict get $caps cf_p] * 1e12}] [expr {[dict get $caps cf_n] * 1e12}] \
        [expr {[dict get $caps cd_p] * 1e12}] [expr {[dict get $caps cd_n] * 1e12}]]
    return [list [amplifier_input $gains] $caps]
}

# Sampled charge of each code, with the bits that the averaged deck holds
proc model::code_charges {caps} {
    variable reference
    set charges {}
    for {set code 0} {$code <= 8} {incr code} {
        set charge 0.0
        for {set k 0} {$k < 8} {incr k} {
            set bit [expr {$code == 4 ? $k % 2 == 0 : $k < $code}]
            if {$bit} {
                set charge [expr {$charge + $reference * [lindex [dict get $caps cu_p] $k]}]
            } else {
                set charge [expr {$charge - $reference * [lindex [dict get $caps cu_n] $k]}]
            }
        }
        lappend charges $charge
    }
    return $charges
}

# Static level of each charge from the model's own equation
# A held level v satisfies CD v + g(v) ((CF + CD)/beta - CF) = Q, which a
# few fixed-point steps solve, because g is thousands of times smaller than v.
proc model::static_levels {charges cf cd cs amplifier} {
    set beta [expr {($cf + $cd) / ($cf + $cd + $cs)}]
    set scale [expr {($cf + $cd) / $beta - $cf}]
    set result {}
    foreach charge $charges {
        set level [expr {$charge / $cd}]
        for {set step 0} {$step < 6} {incr step} {
            set input 0.0
            set power $level
            foreach coefficient $amplifier {
                set input [expr {$input + $coefficient * $power}]
                set power [expr {$power * $level}]
            }
            set level [expr {($charge - $input * $scale) / $cd}]
        }
        lappend result $level
    }
    return $result
}

# Transistor less model static levels, with gain and offset fitted out
# Returns the nine differences and the largest of them.
proc model::level_differences {transistor model} {
    if {[llength $transistor] != 9 || [llength $model] != 9} {
        error "static levels need nine codes, not [llength $transistor] and [llength $model]"
    }
    foreach value [concat $transistor $model] {
        if {![string is double -strict $value]} {
            error "static level '$value' is not a number"
        }
    }
    set differences [lmap a $transistor b $model {expr {$a - $b}}]
    lassign [measure::fit_line $model $differences] slope offset
    set result {}
    set worst 0.0
    foreach level $model difference $differences {
        set rest [expr {$difference - $slope * $level - $offset}]
        lappend result $rest
        if {abs($rest) > abs($worst)} {
            set worst $rest
        }
    }
    return [list $result $worst]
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

# Model step on the transistor run's bits and start
# A sample's offsets add a constant charge to every transfer, which is fitted
# to the cycles before the step and then given to the model. Returns the
# worst step error in percent and the model's held levels.
proc model::model_step {program parameters words held} {
    variable step_cycle
    set count [expr {[llength $held] - 1}]
    set start [lindex $held $step_cycle]
    lassign [run step_model [list vvp -n $program +params=$parameters +words=$words +start=[lindex $held 0]]] log
    set pole [parameter $parameters cf]
    set pole [expr {$pole / ($pole + [parameter $parameters cd])}]
    set offset [step_offset [lrange $held 1 $step_cycle] [lrange [read_model_held $log $count] 0 $step_cycle-1] $pole]
    lassign [run step_model [list vvp -n $program +params=$parameters +words=$words +start=[lindex $held 0] \
        +offset=$offset]] log
    set model_held [read_model_held $log $count]
    set model_start [lindex $model_held $step_cycle-1]
    set error [step_error $start [lrange $held [expr {$step_cycle + 1}] end] $model_start [lrange $model_held $step_cycle end]]
    return [list $error $offset $model_held]
}

# One figure of a parameter file
proc model::parameter {path name} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line "^$name (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
        error "$path has no figure $name"
    }
    return $value
}

# Step words: alternate elements at 1, then every element from the step cycle
proc model::write_words {path} {
    variable step_cycle
    variable step_cycles
    set channel [open $path w]
    puts -nonewline $channel [string repeat "55\n" $step_cycle][string repeat "ff\n" [expr {$step_cycles - 1 - $step_cycle}]]
    close $channel
}

# Figures of a model run's spectra
# The SNDR takes the noise-free run's own in-band error and adds the expected
# power of the noise sources, so that no figure hangs on one noise draw. The
# noisy run's SNDR is printed beside it.
proc model::spectrum_figures {output noise_power} {
    variable tone_bin
    set columns [spectrum::read_columns $output {shaped_noisy thermometer_noisy shaped_drawn shaped_ideal \
        thermometer_drawn thermometer_ideal shaped_linear}]
    foreach name [dict keys $columns] {
        set $name [dict get $columns $name]
    }

    # Records whose in-band power gives a figure
    lassign [spectrum::tone_rest $shaped_drawn $tone_bin] drawn_rest amplitude
    lassign [spectrum::tone_rest $shaped_noisy $tone_bin] noisy_rest noisy_amplitude
    set shaped_rest [lindex [spectrum::remove_tone [spectrum::residual $shaped_drawn $shaped_ideal] -1] 0]
    set thermometer_rest [lindex [spectrum::remove_tone [spectrum::residual $thermometer_drawn $thermometer_ideal] -1] 0]
    # A tone's phase shift from settling is fitted out with the tone, because it is no distortion
    set distortion_rest [lindex [spectrum::remove_tone [spectrum::residual $shaped_ideal $shaped_linear] $tone_bin] 0]
    set linear_rest [lindex [spectrum::tone_rest $shaped_linear $tone_bin] 0]
    set noise_rest [lindex [spectrum::remove_tone [spectrum::residual $shaped_noisy $shaped_drawn] -1] 0]
    lassign [spectrum::band_powers [list $drawn_rest $noisy_rest $shaped_rest $thermometer_rest \
        $distortion_rest $linear_rest $noise_rest]] drawn noisy shaped thermometer distortion linear noise

    # Figures
    lassign [spectrum::sndr_of [list $drawn $amplitude] $noise_power] sndr error
    lassign [spectrum::sndr_of [list $noisy $noisy_amplitude]] noisy_sndr noisy_error
    lassign [spectrum::shaping_of [expr {sqrt($shaped)}] [expr {sqrt($thermometer)}]] shaping shaped_mismatch thermometer_mismatch
    return [dict create columns $columns sndr $sndr error $error amplitude $amplitude deterministic [expr {sqrt($drawn)}] \
        noisy_sndr $noisy_sndr noisy_error $noisy_error shaping $shaping shaped_mismatch $shaped_mismatch \
        thermometer_mismatch $thermometer_mismatch distortion [expr {sqrt($distortion)}] \
        quantisation [expr {sqrt($linear)}] noise [expr {sqrt($noise)}]]
}

# Error terms in the budget's terms, in uV rms in band
proc model::print_terms {figures sources {prefix {}}} {
    set line [dict get $sources line]
    puts [format "model: in-band error terms, uV rms: kT/C %.2f, OTA phi1 %.2f, phi2 %.2f, 1/f %.2f, distortion %.3f, shaped mismatch %.4f, quantisation %.2f, total %.2f" \
        [expr {[dict get $sources ktc] * 1e6}] [dict get $line phi1] [dict get $line phi2] [dict get $line flicker] \
        [expr {[dict get $figures distortion] * 1e6}] [expr {[dict get $figures shaped_mismatch] * 1e6}] \
        [expr {[dict get $figures quantisation] * 1e6}] [expr {[dict get $figures error] * 1e6}]]
    puts [format "%sktc_uv = %.3f" $prefix [expr {[dict get $sources ktc] * 1e6}]]
    puts [format "%sota_noise_uv = %.3f" $prefix [dict get $line total]]
    puts [format "%sota_phi1_uv = %.3f" $prefix [dict get $line phi1]]
    puts [format "%sota_phi2_uv = %.3f" $prefix [dict get $line phi2]]
    puts [format "%sota_flicker_uv = %.3f" $prefix [dict get $line flicker]]
    puts [format "%sexpected_noise_uv = %.3f" $prefix [expr {sqrt([dict get $sources power]) * 1e6}]]
    puts [format "%snoise_in_spectrum_uv = %.3f" $prefix [expr {[dict get $figures noise] * 1e6}]]
    puts [format "%sdistortion_uv = %.3f" $prefix [expr {[dict get $figures distortion] * 1e6}]]
    puts [format "%sshaped_mismatch_uv = %.4f" $prefix [expr {[dict get $figures shaped_mismatch] * 1e6}]]
    puts [format "%sthermometer_mismatch_uv = %.4f" $prefix [expr {[dict get $figures thermometer_mismatch] * 1e6}]]
    puts [format "%squantisation_uv = %.3f" $prefix [expr {[dict get $figures quantisation] * 1e6}]]
    puts [format "%sdeterministic_uv = %.3f" $prefix [expr {[dict get $figures deterministic] * 1e6}]]
    puts [format "%serror_uv = %.3f" $prefix [expr {[dict get $figures error] * 1e6}]]
}

# Period-averaged output mode and the static levels, from held cycles at codes 0 to 8
# The averaged deck has no separate step, so its model leaves the settling
# error out, which the held bench shows to be under a part per million.
proc model::averaged {root figures seed parameters} {
    variable period
    variable half
    variable tone_bin
    variable levels
    set directory $::env(SIGNOFF_DIR)
    set cycles 6
    set patterns [lrepeat 8 {1 1}]
    set log [simulate averaged [decks::integrator $root $patterns {} $levels [decks::averaged $root $directory $cycles $levels]]]
    check_walk $log
    show_draws averaged $log
    set noise [noise_figures averaged $log]
    lassign [integrator_figures $log [dict get $figures caps]] amplifier caps
    lassign [sampled $caps] cs cf cd
    set sources [noise_sources $noise $cs $cf $cd $::env(SIGNOFF_TEMP)]

    # Held and averaged levels of each code
    set runs {}
    set settled {}
    for {set code 0} {$code <= 8} {incr code} {
        set table [measure::read_table [file join $directory averaged_$code.dat] {time v(check_outp) v(check_outn)}]
        set times [dict get $table time]
        set difference [measure::difference [dict get $table v(check_outp)] [dict get $table v(check_outn)]]
        set held [measure::held_samples $times $difference [expr {$half - 2e-9}] $period $cycles]
        set averaged [linsert [measure::cycle_averages $times $difference [expr {$half - 2e-9 + $period}] \
            $period [expr {$cycles - 1}]] 0 [lindex $held 0]]
        dict set runs $code [list $held $averaged]
        lappend settled [measure::settled_level $held 1 [expr {$cycles - 1}] {0.55 0.8}]
    }

    # Static levels against the model's own
    set model_levels [static_levels [code_charges $caps] $cf $cd $cs $amplifier]
    lassign [level_differences $settled $model_levels] held_errors worst
    for {set code 0} {$code <= 8} {incr code} {
        puts [format "model: code %d transistor %+.6f V, model %+.6f V, held error %+.1f uV" $code \
            [lindex $settled $code] [lindex $model_levels $code] [expr {[lindex $held_errors $code] * 1e6}]]
    }
    set errors [averaged_errors $runs]
    set code 0
    foreach error $errors {
        puts [format "model: code %d averaged less held %+.1f uV" $code [expr {$error * 1e6}]]
        incr code
    }

    # Both output modes with the transistors' held error
    set output [file join $directory model_output.dat]
    foreach mode {held averaged} {
        write_parameters $parameters $caps $amplifier 0.0 $sources $held_errors \
            [expr {$mode eq "averaged" ? $errors : [lrepeat 9 0.0]}] $seed
        lassign [run model_$mode [list [file join $root build model model_tb] +params=$parameters \
            +out=$output +bin=$tone_bin +mode=$mode]] log cpu
        puts [format "model: SV model run in the %s mode done, %.1f s CPU" $mode $cpu]
        set result($mode) [spectrum_figures $output [dict get $sources power]]
    }
    print_terms $result(averaged) $sources averaged_
    puts [format "averaged_sndr_db = %.3f" [dict get $result(averaged) sndr]]
    puts [format "averaged_noisy_sndr_db = %.3f" [dict get $result(averaged) noisy_sndr]]
    puts [format "held_sndr_db = %.3f" [dict get $result(held) sndr]]
    puts [format "held_noisy_sndr_db = %.3f" [dict get $result(held) noisy_sndr]]
    puts [format "held_distortion_uv = %.3f" [expr {[dict get $result(held) distortion] * 1e6}]]
    puts [format "level_error_uv = %.2f" [expr {abs($worst) * 1e6}]]
    puts [format "averaged_error_code8_uv = %.2f" [expr {[lindex $errors 8] * 1e6}]]
    puts [format "averaged_error_code0_uv = %.2f" [expr {[lindex $errors 0] * 1e6}]]
}

# Mean sampled capacitance, CF and CD
proc model::sampled {caps} {
    set cs [expr {([tcl::mathop::+ {*}[dict get $caps cu_p]] + [tcl::mathop::+ {*}[dict get $caps cu_n]]) / 2}]
    set cf [expr {([dict get $caps cf_p] + [dict get $caps cf_n]) / 2}]
    set cd [expr {([dict get $caps cd_p] + [dict get $caps cd_n]) / 2}]
    return [list $cs $cf $cd]
}

proc model::main {mode} {
    variable step_cycle
    variable step_cycles
    variable tone_bin
    variable levels
    set root [pwd]
    set directory $::env(SIGNOFF_DIR)
    set seed [expr {[string is integer -strict $::env(SIGNOFF_SEED)] ? $::env(SIGNOFF_SEED) : 0}]
    if {$mode ni {held averaged}} {
        error "the mode is '$mode', not held or averaged"
    }
    foreach program {model_tb step_tb.vvp} {
        if {![file exists [file join $root build model $program]]} {
            error "no build/model/$program, run make model first"
        }
    }
    puts "model: corner $::env(SIGNOFF_CORNER), seed $seed"

    set figures [block_figures $root]
    set parameters [file join $directory model_params.txt]
    if {$mode eq "averaged"} {
        averaged $root $figures $seed $parameters
        puts [format "model: total %.1f s CPU" [expr {$model::tool_cpu + [own_cpu]}]]
        return
    }

    # Transistor step of the integrator and array, with its own noise, OTA curve, CF and CD
    set data [file join $directory step.dat]
    set log [simulate integrator [decks::integrator $root [step_patterns] $data $levels]]
    check_walk $log
    show_draws integrator $log
    set noise [noise_figures integrator $log]
    lassign [integrator_figures $log [dict get $figures caps]] amplifier caps
    lassign [sampled $caps] cs cf cd
    set table [measure::read_table $data {time v(check_outp) v(check_outn)}]
    set held [held $table $step_cycles]
    set start [lindex $held $step_cycle]
    set settling [settling $table $step_cycle $start]
    puts [format "model: transistor held levels %s V" [join [lmap value $held {format %+.5f $value}] " "]]
    puts [format "model: settling leaves %.3g of the step" $settling]

    # Model parameters
    set sources [noise_sources $noise $cs $cf $cd $::env(SIGNOFF_TEMP)]
    write_parameters $parameters $caps $amplifier $settling $sources [lrepeat 9 0.0] [lrepeat 9 0.0] $seed

    # Model step from the block figures
    set words [file join $directory step_words.txt]
    write_words $words
    lassign [model_step [file join $root build model step_tb.vvp] $parameters $words $held] step_error offset model_held
    puts [format "model: offset %.1f uV a transfer, model held levels %s V" [expr {$offset * 1e6}] \
        [join [lmap value $model_held {format %+.5f $value}] " "]]

    # Spectrum run
    set output [file join $directory model_output.dat]
    lassign [run model_run [list [file join $root build model model_tb] +params=$parameters \
        +out=$output +bin=$tone_bin]] log cpu
    puts [format "model: SV model run done, %.1f s CPU" $cpu]
    set start_cpu [own_cpu]
    set result [spectrum_figures $output [dict get $sources power]]
    set columns [dict get $result columns]

    # Spectrum for the datasheet
    lassign [spectrum::dbfs [list [dict get $columns shaped_noisy] [dict get $columns thermometer_noisy]]] \
        shaped_dbfs thermometer_dbfs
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
    puts [format "model: tone %.4f V peak, expected in-band error %.2f uV rms, noisy spectrum %.2f uV rms, OTA noise from .noise (an estimate)" \
        [dict get $result amplitude] [expr {[dict get $result error] * 1e6}] [expr {[dict get $result noisy_error] * 1e6}]]
    print_terms $result $sources
    puts [format "sndr_db = %.3f" [dict get $result sndr]]
    puts [format "noisy_sndr_db = %.3f" [dict get $result noisy_sndr]]
    puts [format "shaping_gain_db = %.3f" [dict get $result shaping]]
    puts [format "step_error_pct = %.4f" $step_error]
    puts [format "unit_sigma_pct = %.5f" [dict get $figures unit_sigma]]
    puts [format "settling_ppm = %.4g" [expr {$settling * 1e6}]]
    puts [format "model: total %.1f s CPU" [expr {$model::tool_cpu + [own_cpu]}]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {model::main [lindex $argv 0]} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
