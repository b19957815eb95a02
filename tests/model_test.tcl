# Model bench measurement tests

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts model_bench.tcl]
set cases [file join $here cases]

source [file join $here harness.tcl]

set pi [expr {acos(-1)}]

# Sum of sines on whole bins of a record
proc tones {count components} {
    global pi
    set result {}
    for {set n 0} {$n < $count} {incr n} {
        set value 0.0
        foreach {bin amplitude} $components {
            set value [expr {$value + $amplitude * sin(2 * $pi * $bin * $n / $count + 0.3 * $bin)}]
        }
        lappend result $value
    }
    return $result
}

# A -3 dBFS tone with one in-band error tone 80 dB under it, and a larger one out of band
puts "model_test: SNDR of known tones"
set count 8192
set tone 11
set amplitude [expr {0.8 * pow(10, -3 / 20.0)}]
set record [tones $count [list $tone $amplitude 30 [expr {$amplitude * 1e-4}] 300 [expr {$amplitude * 1e-2}]]]
lassign [spectrum::sndr $record $tone] sndr error signal
check "SNDR of a tone 80 dB over its error is 80 dB" {[near $sndr 80.0 0.05]}
check "the error's rms is 4.0 uV" {[near $error [expr {$amplitude * 1e-4 / sqrt(2)}] 0.02e-6]}
check "the tone's peak is 0.566 V" {[near $signal $amplitude 1e-4]}
check "a tone outside the band fails" {[fails {spectrum::sndr $record 60}]}
check "a tone on bin 0 fails" {[fails {spectrum::sndr $record 0}]}

# Noise power that the record does not carry adds to its error
puts "model_test: expected noise power"
set error_power [expr {($amplitude * 1e-4) ** 2 / 2}]
lassign [spectrum::sndr $record $tone $error_power] sndr error
check "noise equal to the error takes 80 dB to 76.99 dB" {[near $sndr [expr {80 - 10 * log10(2)}] 0.05]}
check "the error then is 5.66 uV rms" {[near $error [expr {sqrt(2 * $error_power)}] 0.03e-6]}
lassign [spectrum::sndr $record $tone [expr {9 * $error_power}]] sndr
check "nine times the error's power takes it to 70 dB" {[near $sndr 70.0 0.05]}
check "a negative noise power fails" {[fails {spectrum::sndr $record $tone -1e-12}]}

# A low error tone at 140.6 Hz, inside the band, that bins 1 to 4 held
puts "model_test: low-frequency error tone"
set long 65536
set low_record [tones $long [list 21 $amplitude 3 1e-4]]
lassign [spectrum::sndr $low_record 21] sndr error
check "an error tone 75.05 dB under a -3 dBFS tone on bin 3 reads 75.05 dB" {[near $sndr [expr {20 * log10($amplitude / 1e-4)}] 0.01]}
check "its rms is 70.7 uV" {[near $error [expr {1e-4 / sqrt(2)}] 0.05e-6]}
lassign [spectrum::remove_tone $low_record 21] rest
set powers [spectrum::power $rest]
set above 0.0
for {set k 5} {$k <= [spectrum::band_bins $long]} {incr k} {
    set above [expr {$above + [lindex $powers $k]}]
}
check "bins 5 and up hold under a tenth of it" {$above < 0.1 * (1e-4) ** 2 / 2}

# Two records in one transform, against each alone
puts "model_test: records sharing a transform"
set small [tones $count [list 7 1e-5]]
set large [tones $count [list 40 3e-3 2 1e-4]]
set alone [list [spectrum::power $small] [spectrum::power $large]]
check "a 10 uV tone on bin 7 holds 5e-11 V squared in band" {[near [spectrum::band_power [lindex $alone 0] $count] 5e-11 1e-14]}
set shared [spectrum::powers [list $small $large]]
set worst 0.0
foreach one [concat {*}$alone] two [concat {*}$shared] {
    set worst [expr {max($worst, abs($one - $two))}]
}
check "a shared transform gives each record's own bins" {$worst < 1e-18}
lassign [spectrum::band_powers [list $large $small $large]] first second third
check "the records in the other order keep their own powers" {[near $second 5e-11 1e-14] && [near $first $third 1e-18]}
check "the odd record out of three has its own transform" {[near $first [spectrum::band_power [lindex $alone 1] $count] 1e-18]}
check "records of unequal length can't share a transform" {[fails {spectrum::powers [list $small [lrange $large 1 end]]}]}
lassign [spectrum::dbfs [list $large $small]] large_dbfs small_dbfs
check "a 3 mV tone on bin 40 reads -48.5 dBFS" {[near [lindex $large_dbfs 39] [expr {20 * log10(3e-3 / 0.8)}] 0.01]}
check "a 10 uV tone on bin 7 reads -98.1 dBFS beside it" {[near [lindex $small_dbfs 6] [expr {20 * log10(1e-5 / 0.8)}] 0.01]}

# Mismatch errors 20 dB apart, each beside a gain and offset that the fit removes
puts "model_test: shaping gain of known errors"
set ideal [tones $count [list $tone $amplitude]]
set shaped_error [tones $count [list 20 1e-5]]
set thermometer_error [tones $count [list 25 1e-4]]
set shaped [lmap x $ideal e $shaped_error {expr {1.01 * $x + 0.003 + $e}}]
set thermometer [lmap x $ideal e $thermometer_error {expr {0.99 * $x - 0.002 + $e}}]
lassign [spectrum::shaping_gain $shaped $ideal $thermometer $ideal] gain shaped_rms thermometer_rms
check "errors ten times apart give 20 dB" {[near $gain 20.0 0.01]}
check "the shaped error is 7.07 uV rms" {[near $shaped_rms [expr {1e-5 / sqrt(2)}] 1e-8]}
lassign [spectrum::shaping_gain $thermometer $ideal $shaped $ideal] gain
check "the codings swapped give -20 dB" {[near $gain -20.0 0.01]}
check "ideal weights in both codings fail" {[fails {spectrum::shaping_gain $ideal $ideal $thermometer $ideal}]}
check "a residual of a record on itself is zero" {[spectrum::inband_rms [spectrum::residual $shaped $shaped]] < 1e-12}
check "records of unequal length fail" {[fails {spectrum::residual [lrange $shaped 1 end] $ideal}]}

# CF and CD from an integrator deck's log
puts "model_test: CF and CD from an integrator deck"
set text "feedback_p = 8.01e-12\nfeedback_n = 7.99e-12\ntransfer_p = 12.02e-12\ntransfer_n = 11.98e-12\n"
set feedback [model::read_feedback $text]
check "CF N read from a log is 7.99 pF" {[near [dict get $feedback cf_n] 7.99e-12 1e-18]}
check "CD P is phi2 less phi1, 4.01 pF" {[near [dict get $feedback cd_p] 4.01e-12 1e-18]}
check "a missing phi2 figure fails" {[fails {model::read_feedback [regsub {transfer_n = \S+\n} $text {}]}]}
check "a CF of 80 pF fails" {[fails {model::read_feedback [regsub {feedback_p = \S+} $text {feedback_p = 8.01e-11}]}]}
check "phi1 and phi2 swapped fail" {[fails {model::read_feedback [string map {feedback transfer transfer feedback} $text]}]}
check "a garbled CF fails" {[fails {model::read_feedback [regsub {feedback_n = \S+} $text {feedback_n = 8p}]}]}
set draws [model::read_draws "draw unit 4.99912e-13\ndraw feedback 2.00011e-12\n" {unit feedback}]
check "drawn values read from a log" {[near [dict get $draws feedback] 2.00011e-12 1e-20]}
check "a log with no drawn unit fails" {[fails {model::read_draws "draw feedback 2e-12\n" {unit feedback}}]}
check "a drawn line broken by a message fails" {[fails {model::read_draws "draw unit 5e-13\ndraw fNote: gmin stepping\n" {unit feedback}}]}
check "a garbled drawn value fails" {[fails {model::read_draws "draw unit 0.5p\n" unit}]}

# Unit capacitances from a synthetic capacitance log
# Each element's AC lines carry a coupling that both configurations see, the
# transients' eight-element charge carries a common term the AC misses, and
# the sample configuration has its own offset.
puts "model_test: capacitances from the transfer and AC charges"
proc synthetic_log {units_p units_n common} {
    set text {}
    foreach side {p n} sign {1 -1} units [list $units_p $units_n] {
        set base [expr {$sign * 1.6e-12}]
        set total [expr {0.8 * [tcl::mathop::+ {*}$units]}]
        append text "charge_${side}_0 = $base\n"
        append text "charge_${side}_1 = [expr {$base - $sign * $total}]\n"
        set transfer [expr {$sign * 3.3e-14}]
        set sample [expr {$sign * 1.2e-14}]
        append text "element_${side}_none_transfer = $transfer\n"
        append text "element_${side}_none_sample = $sample\n"
        set element 0
        foreach unit $units {
            set linear [expr {$sign * 0.8 * ($unit - $common)}]
            set coupling [expr {($element + 1) * 0.03e-15}]
            append text "element_${side}_${element}_transfer = [expr {$transfer + $linear + $coupling}]\n"
            append text "element_${side}_${element}_sample = [expr {$sample + $coupling}]\n"
            incr element
        }
    }
    return $text
}
set units_p {0.50e-12 0.51e-12 0.49e-12 0.50e-12 0.505e-12 0.495e-12 0.50e-12 0.50e-12}
set units_n {0.52e-12 0.50e-12 0.50e-12 0.48e-12 0.50e-12 0.50e-12 0.50e-12 0.50e-12}
set text [synthetic_log $units_p $units_n -0.17e-15]
set caps [model::capacitances [model::read_charges $text]]
check "element 1 P delivers 0.51 pF" {[near [lindex [dict get $caps cu_p] 1] 0.51e-12 1e-19]}
check "element 3 N delivers 0.48 pF" {[near [lindex [dict get $caps cu_n] 3] 0.48e-12 1e-19]}
check "element 7 N delivers 0.50 pF" {[near [lindex [dict get $caps cu_n] 7] 0.50e-12 1e-19]}
check "the common term reads -0.17 fF on both sides" {[near [dict get $caps common_p] -0.17e-15 1e-20] && [near [dict get $caps common_n] -0.17e-15 1e-20]}
set swapped [string map {_transfer _sample _sample _transfer} $text]
check "swapped configurations fail" {[fails {model::capacitances [model::read_charges $swapped]}]}
set flipped [regsub {element_p_4_transfer = (\S+)} $text {element_p_4_transfer = -\1}]
check "an element moving charge the wrong way fails" {[fails {model::capacitances [model::read_charges $flipped]}]}
check "a transfer charge 1 % of a unit off the AC fails" {[fails {model::capacitances [model::read_charges [synthetic_log $units_p $units_n 5e-15]]}]}
check "a unit of twice the size fails" {[fails {model::capacitances [model::read_charges [synthetic_log [lreplace $units_p 0 0 1e-12] $units_n -0.17e-15]]}]}
check "a log without element 5 fails" {[fails {model::read_charges [regsub {element_n_5_sample = \S+} $text {}]}]}
check "a garbled charge fails" {[fails {model::read_charges [regsub {charge_p_1 = \S+} $text {charge_p_1 = 1.2.3}]}]}
check "an empty log fails" {[fails {model::read_charges {}}]}

# OTA input against output level
puts "model_test: OTA static input"
set pairs {}
foreach level $model::levels {
    lappend pairs $level [expr {1.0 / (1e-4 + 1e-4 * $level * $level)}]
}
set coefficients [model::amplifier_input $pairs]
check "1/A of 1e-4 gives a linear term of 1e-4" {[near [lindex $coefficients 0] 1e-4 1e-12]}
check "1/A rising as v^2 gives a cubic term of 3.3e-5" {[near [lindex $coefficients 2] [expr {1e-4 / 3}] 1e-12]}
check "even terms stay zero" {[near [lindex $coefficients 1] 0 1e-12]}
set text {}
foreach {level gain} $pairs {
    append text "gain $level $level $gain\n"
}
check "gains read back from a log" {[llength [model::read_gains $text $model::levels]] == 18}
check "a missing level fails" {[fails {model::read_gains [join [lrange [split $text \n] 1 end] \n] $model::levels}]}
check "an output that missed its level fails" {[fails {model::read_gains [regsub {gain 0.2 0.2} $text {gain 0.2 0.3}] $model::levels}]}
check "a garbled gain fails" {[fails {model::read_gains [regsub {gain 0.4 0.4 \S+} $text {gain 0.4 0.4 nan}] $model::levels}]}

# Step errors, the worst picked in either order
puts "model_test: step error"
check "a step 0.5% long reads +0.5%" {[near [model::step_error 0.0 {0.2} 0.1 {0.301}] 0.5 1e-9]}
check "a step 0.3% short reads -0.3%" {[near [model::step_error 0.1 {0.3} 0.0 {0.1994}] -0.3 1e-9]}
check "the worst of +0.1% and -0.3% is -0.3%" {[near [model::step_error 0.0 {0.2 0.4} 0.0 {0.2002 0.3988}] -0.3 1e-9]}
check "the worst of -0.3% and +0.1% is -0.3%" {[near [model::step_error 0.0 {0.4 0.2} 0.0 {0.3988 0.2002}] -0.3 1e-9]}
set model_levels {0.1 0.05 0.02 0.01}
set transistor_levels {}
set sum 0.0
set power 1.0
foreach level $model_levels {
    set sum [expr {$sum + $power}]
    set power [expr {$power * 2.0 / 3}]
    lappend transistor_levels [expr {$level + 30e-6 * $sum}]
}
check "an offset of 30 uV a transfer is fitted back" {[near [model::step_offset $transistor_levels $model_levels [expr {2.0 / 3}]] 30e-6 1e-12]}
check "a fit with no levels fails" {[fails {model::step_offset {} {} 0.5}]}
check "unequal step counts fail" {[fails {model::step_error 0.0 {0.2 0.4} 0.0 {0.2}}]}
check "a step that does not move fails" {[fails {model::step_error 0.0 {0.0001} 0.0 {0.0001}}]}

# Settling of an exponential transfer with a 20 ns time constant
puts "model_test: settling"
set times {}
set outp {}
set outn {}
for {set k 0} {$k <= 8000} {incr k} {
    set time [expr {$k * 0.5e-9}]
    set phase_start [expr {$model::step_cycle * $model::period + $model::half}]
    set value 0.0
    if {$time > $phase_start} {
        set value [expr {0.27 * (1 - exp(-($time - $phase_start) / 20e-9))}]
    }
    lappend times $time
    lappend outp [expr {0.9 + $value / 2}]
    lappend outn [expr {0.9 - $value / 2}]
}
set table [dict create time $times v(check_outp) $outp v(check_outn) $outn]
set expected [expr {exp(-($model::half - 3e-9) / 20e-9)}]
set settling [model::settling $table $model::step_cycle 0.0]
check "a 20 ns decay leaves exp(-8) of the step" {[near $settling $expected [expr {0.02 * $expected}]]}
check "a phase with no step fails" {[fails {model::settling $table 2 0.0}]}

# Averaged less held errors while each code settles
puts "model_test: averaged output errors"
set runs {}
for {set code 0} {$code <= 8} {incr code} {
    set level [expr {0.2 * ($code - 4) + 0.003}]
    set held {}
    set averaged {}
    set previous $level
    for {set j 0} {$j < 6} {incr j} {
        set level [expr {2.0 / 3 * $level + 1.0 / 3 * 0.2 * ($code - 4)}]
        lappend held $level
        lappend averaged [expr {$level + 10e-6 * ($code - 4) + 0.06 * ($level - $previous)}]
        set previous $level
    }
    dict set runs $code [list $held $averaged]
}
set errors [model::averaged_errors $runs]
check "code 8 is 40 uV over its held level" {[near [lindex $errors 8] 40e-6 1e-12]}
check "code 0 is 40 uV under its held level" {[near [lindex $errors 0] -40e-6 1e-12]}
check "code 4 has no error" {[near [lindex $errors 4] 0.0 1e-12]}
check "runs without code 0 fail" {[fails {model::averaged_errors [dict remove $runs 0]}]}
check "a run of three cycles fails" {[fails {model::averaged_errors [dict replace $runs 3 [list {0 0 0} {0 0 0}]]}]}

# Noise sources of the SV model
puts "model_test: noise sources"
set figures [dict create thermal_uv_phi1 3.0 thermal_uv_phi2 4.0 flicker_uv_phi1 2.0 flicker_uv_phi2 4.0]
set sources [model::noise_sources $figures 4e-12 8e-12 4e-12 85]
check "3 uV of phi1 noise in band is 26.3 uV over the whole band" {[near [dict get $sources readout_rms] [expr {3e-6 * sqrt(76.8)}] 1e-12]}
check "4 uV of phi2 noise in band is 35.1 uV over the whole band" {[near [dict get $sources state_rms] [expr {4e-6 * sqrt(76.8)}] 1e-12]}
check "4 uV of phi2 1/f at beta 0.75 is 3 uV at the input" {[near [dict get $sources flicker_rms] 3e-6 1e-12]}
check "kT/C and the OTA line of 3, 3 and 6 uV add in power" {[near [dict get $sources power] [expr {[noise::ktc 4e-12 4e-12 85] ** 2 + 54e-12}] 1e-16]}
check "a missing noise figure fails" {[fails {model::noise_sources [dict remove $figures flicker_uv_phi1] 4e-12 8e-12 4e-12 85]}]}

# SV model runs, short records
puts "model_test: SV model runs"
set model_tb [file join $root build model model_tb]
set output [file join $root build model test_output.dat]
proc run_model {parameters} {
    global model_tb output
    exec $model_tb +params=$parameters +out=$output +samples=4096 +warmup=256 +bin=3
    return [spectrum::read_columns $output {shaped_drawn shaped_ideal thermometer_drawn thermometer_ideal shaped_linear}]
}
set columns [run_model [file join $cases model_params_equal.txt]]
set residual [spectrum::residual [dict get $columns shaped_drawn] [dict get $columns shaped_ideal]]
check "equal units give no shaped mismatch error with the OTA on" {[tcl::mathfunc::max {*}[lmap x $residual {expr {abs($x)}}]] < 1e-12}
set residual [spectrum::residual [dict get $columns thermometer_drawn] [dict get $columns thermometer_ideal]]
check "equal units give no thermometer mismatch error" {[tcl::mathfunc::max {*}[lmap x $residual {expr {abs($x)}}]] < 1e-12}
set residual [spectrum::residual [dict get $columns shaped_ideal] [dict get $columns shaped_linear]]
check "the OTA curve shows as distortion" {[tcl::mathfunc::max {*}[lmap x $residual {expr {abs($x)}}]] > 1e-7}
set columns [run_model [file join $cases model_params_drawn.txt]]
lassign [spectrum::shaping_gain [dict get $columns shaped_drawn] [dict get $columns shaped_ideal] \
    [dict get $columns thermometer_drawn] [dict get $columns thermometer_ideal]] gain
check "drawn units are shaped by more than 20 dB" {$gain > 20}
check "a garbled parameter file fails" {[fails {run_model [file join $cases model_params_garbled.txt]}]}
check "a missing parameter file fails" {[fails {run_model [file join $cases no_such_params.txt]}]}

# Both builds of the spectrum run on the same noisy record
puts "model_test: Verilator and Icarus builds"
set icarus_output [file join $root build model test_output_icarus.dat]
exec $model_tb +params=[file join $cases model_params_charge.txt] +out=$output +samples=4096 +warmup=256 +bin=3
exec vvp -n [file join $root build model model_tb.vvp] +params=[file join $cases model_params_charge.txt] \
    +out=$icarus_output +samples=4096 +warmup=256 +bin=3
proc file_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}
check "the Verilator and Icarus builds write the same record" {[file_text $output] eq [file_text $icarus_output]}
file delete $icarus_output

# Known noise sources alone, 32768 samples with 213 in-band bins
# The in-band power of one draw scatters by about 10 %, so each is held to 30 %.
puts "model_test: SV model noise where it acts"
proc noise_power {parameters} {
    global model_tb output
    exec $model_tb +params=$parameters +out=$output +samples=32768 +warmup=1024 +bin=21
    set columns [spectrum::read_columns $output {shaped_noisy shaped_drawn}]
    set noise [lmap a [dict get $columns shaped_noisy] b [dict get $columns shaped_drawn] {expr {$a - $b}}]
    return [expr {[spectrum::inband_rms $noise] ** 2}]
}
set predicted [expr {(1e-15 / 4e-12) ** 2 / 76.8}]
set ratio [expr {[noise_power [file join $cases model_params_charge.txt]] / $predicted}]
puts [format "model_test: 1 fC of charge a transfer gives %.3f of the predicted 28.5 uV squared" $ratio]
check "1 fC of charge noise a transfer reads 1/(CD^2 OSR) in band" {$ratio > 0.7 && $ratio < 1.3}
set predicted [expr {(0.25 * 1e-4 / (1.0 / 3)) ** 2 / 76.8}]
set ratio [expr {[noise_power [file join $cases model_params_state.txt]] / $predicted}]
puts [format "model_test: 100 uV of phi2 deviation gives %.3f of the predicted 8.6 uV squared" $ratio]
check "100 uV of phi2 deviation reads 0.75 of it over the whole band, over OSR" {$ratio > 0.7 && $ratio < 1.3}
file delete $output

# Model step against transistor levels made by the model itself
puts "model_test: model step"
set env(SIGNOFF_DIR) [file join $root build model test_step]
file mkdir $env(SIGNOFF_DIR)
set step_tb [file join $root build model step_tb.vvp]
set words [file join $env(SIGNOFF_DIR) step_words.txt]
model::write_words $words
set log [exec vvp -n $step_tb +params=[file join $cases model_params_equal.txt] +words=$words +start=0]
set transistor [linsert [model::read_model_held $log [expr {$model::step_cycles - 1}]] 0 0.0]
set result [model::model_step $step_tb [file join $cases model_params_equal.txt] $words $transistor]
check "the same model reads no step error" {abs([lindex $result 0]) < 1e-4}
set result [model::model_step $step_tb [file join $cases model_params_cs_high.txt] $words $transistor]
puts [format "model_test: CS 1 %% high reads %+.3f %%" [lindex $result 0]]
check "a sampled charge 1 % high fails model_step" {[lindex $result 0] > 0.5}
set result [model::model_step $step_tb [file join $cases model_params_feedback_high.txt] $words $transistor]
puts [format "model_test: CF + CD 1 %% high reads %+.3f %%" [lindex $result 0]]
check "CF + CD 1 % high fails model_step" {[lindex $result 0] < -0.5}
set log [exec vvp -n $step_tb +params=[file join $cases model_params_held_error.txt] +words=$words +start=0]
set shifted [model::read_model_held $log [expr {$model::step_cycles - 1}]]
set shift [expr {[lindex $shifted 7] - [lindex $transistor 8]}]
check "a held error of 10 uV at code 4 moves its eighth transfer by 10 uV (1 - (2/3)^8)" \
    {[near $shift [expr {10e-6 * (1 - pow(2.0 / 3, 8))}] 0.02e-6]}
check "it leaves code 8 alone" {[near [expr {[lindex $shifted end] - [lindex $transistor end]}] [expr {10e-6 * (1 - pow(2.0 / 3, 8)) * pow(2.0 / 3, 4)}] 0.02e-6]}
file delete -force $env(SIGNOFF_DIR)

# Walk start lines of an integrator deck
puts "model_test: walk start"
check "a start 2 uV off at 0.9 V passes" {![fails {model::check_walk "walk start 2e-06 0.9001\n"}]}
check "a start 1.2 mV off fails" {[fails {model::check_walk "walk start 0.0012 0.9\n"}]}
check "a start 1.2 mV under fails" {[fails {model::check_walk "walk start -0.0012 0.9\n"}]}
check "a start 12 mV off the common mode fails" {[fails {model::check_walk "walk start 1e-06 0.912\n"}]}
check "a second start off level fails" {[fails {model::check_walk "walk start 1e-06 0.9\nwalk start 0.0117 0.9\n"}]}
check "a log with no start fails" {[fails {model::check_walk "op done\n"}]}
check "a garbled start fails" {[fails {model::check_walk "walk start  0.9\n"}]}
check "a start with no number fails" {[fails {model::check_walk "walk start nan 0.9\n"}]}
check "a failed walk fails" {[fails {model::check_walk "walk failed: no bracket\nwalk start 0 0.9\n"}]}

# Noise runs inside an integrator deck
puts "model_test: noise sections of an integrator deck"
set period $decks::period
set half $decks::half
set patterns [model::step_patterns]
check "the step leaves code 4 after the phase 1 of cycle 7" {[near [decks::code4_end $patterns] [expr {7 * $period + $half}] 1e-15]}
check "a sequence held at code 4 ends with its run" {[near [decks::code4_end [lrepeat 4 {1 1 1} {0 0 0}]] [expr {2 * $period + $half}] 1e-15]}
check "a sequence that starts at code 8 fails" {[fails {decks::code4_end [lrepeat 8 {1 1}]}]}
check "a sequence with the odd elements set fails" {[fails {decks::code4_end [lrepeat 4 {0 0} {1 1}]}]}
set noise_deck [file join $root benches noise.sp]
lassign [decks::noise_sections $noise_deck [expr {7 * $period + $half}]] save measure frozen
set reads [regexp -all -inline {at=(\S+)} $measure]
set phi2 [lsort -unique [lmap {- time} [regexp -all -inline {_2 find \S+ at=(\S+)} $measure] {set time}]]
set phi1 [lsort -unique [lmap {- time} [regexp -all -inline {_1 find \S+ at=(\S+)} $measure] {set time}]]
check "phase 2 is read 1 ns before cycle 7 starts" {[llength $phi2] == 1 && [near $phi2 [expr {7 * $period - 1e-9}] 1e-14]}
check "phase 1 is read 2 ns before the end of its half" {[llength $phi1] == 1 && [near $phi1 [expr {7 * $period + $half - 2e-9}] 1e-14]}
check "the transient saves the summing nodes" {[string match "save *v(check_sump)*" $save]}
check "the frozen runs start by closing the level paths" {[string match "alter vpath_on dc = 1\n*" $frozen]}
check "the frozen runs print the noise figures" {[string match "*thermal_uv_phi2 = *" $frozen] && ![string match "*.endc*" $frozen]}
check "reads that fall before the transient fail" {[fails {decks::noise_sections $noise_deck 100e-9}]}
check "a missing noise deck fails" {[fails {decks::noise_sections [file join $cases no_such.sp] 2e-6}]}
check "a noise deck without its frozen runs fails" {[fails {decks::noise_sections [file join $cases noise_deck_cut.sp] 2e-6}]}
check "a noise deck with a garbled transient fails" {[fails {decks::noise_sections [file join $cases noise_deck_garbled.sp] 2e-6}]}
set env(SIGNOFF_DIR) [file join $root build model test_noise]
file mkdir $env(SIGNOFF_DIR)
file copy -force [file join $cases noise_parts.log] [file join $env(SIGNOFF_DIR) integrator.log]
check "noise figures read from an integrator deck's log" {[dict get [model::noise_figures integrator {}] flicker_uv_phi2] == 4}
check "a failed operating point check fails" {[fails {model::noise_figures integrator "noise: a check failed, no figure printed\n"}]}
file copy -force [file join $cases noise_garbled.log] [file join $env(SIGNOFF_DIR) integrator.log]
check "a garbled noise figure fails" {[fails {model::noise_figures integrator {}}]}
file copy -force [file join $cases noise_missing.log] [file join $env(SIGNOFF_DIR) integrator.log]
check "a log without the phase 1 flicker figure gives no noise sources" {[fails {model::noise_sources [model::noise_figures integrator {}] 4e-12 8e-12 4e-12 85}]}
check "a missing log fails" {[fails {model::noise_figures averaged {}}]}
file delete -force $env(SIGNOFF_DIR)

# Operating-point walk on a clipping behavioural stage
# The stage clips both outputs at the rails as the integrator does, with a
# common-mode gain of 5000 from vcmfb, a differential gain of 20000 from the
# summing level and a differential share of the common-mode error. A clipped
# differential output moves the common-mode root by 10 mV, as a mismatch
# sample's offset does, and the only root is at exactly 0.3012 V and 0.651 V.
# The walks are those of a model deck's start, vcmfb alone at the start's
# summing level and then the model's own.
puts "model_test: operating-point walk"
check "a garbled output node fails" {[fails {decks::walk_steps both {outp)} outn 0 0.9 0.02 0.05 48}]}
check "a garbled target fails" {[fails {decks::walk_steps both outp outn 0.9.1 0.9 0.02 0.05 48}]}
check "a missing target fails" {[fails {decks::walk_steps both outp outn {} 0.9 0.02 0.05 48}]}
check "a bracket of no width fails" {[fails {decks::walk_steps both outp outn 0 0.9 0 0.05 48}]}
check "a garbled bracket fails" {[fails {decks::walk_steps both outp outn 0 0.9 0.02 5x 48}]}
check "a walk of no level fails" {[fails {decks::walk_steps none outp outn 0 0.9 0.02 0.05 48}]}
check "no steps fail" {[fails {decks::walk_steps both outp outn 0 0.9 0.02 0.05 0}]}
foreach {bench outp outn} {noise check_outp check_outn loop outp outn} {
    set channel [open [file join $root benches $bench.sp]]
    set text [read $channel]
    close $channel
    set start [decks::walk_steps vcmfb $outp $outn 0 0.9 0.02 0.3 48]
    set frozen [decks::walk_steps both $outp $outn {$target_dm} {$target_cm} 0.02 0.05 48]
    check "the $bench bench walks its start as the model decks do" {[string first $start $text] >= 0}
    set copies 0
    for {set at [string first $frozen $text]} {$at >= 0} {set at [string first $frozen $text [expr {$at + 1}]]} {
        incr copies
    }
    check "the $bench bench walks both frozen phases as the model decks do" {$copies == 2}
}
proc walk_result {target} {
    global root
    set directory [file join $root build model test_walk]
    file mkdir $directory
    set deck [file join $directory walk.sp]
    set channel [open $deck w]
    puts $channel "* Walk on a clipping stage
vlevel_sump level_sump 0 0.3
vlevel_vcmfb level_vcmfb 0 0.6
bcommon common 0 v=0.9 - 0.85 * tanh((5000 * (v(level_vcmfb) - 0.651) + 50 * tanh(20000 * (v(level_sump) - 0.3012) / 1.7)) / 0.85)
bdifference difference 0 v=-1.7 * tanh(20000 * (v(level_sump) - 0.3012) / 1.7) + 0.2 * (v(common) - 0.9)
boutp outp 0 v=v(common) + v(difference) / 2
boutn outn 0 v=v(common) - v(difference) / 2
.control
setplot new
set walk_plot = \"\$curplot\"
let sump_middle = 0.3
let vcmfb_middle = 0.6
[decks::walk_steps vcmfb outp outn 0 $target 0.02 0.3 48]
echo \"walk first \$&walk_steps\"
[decks::walk_steps sump outp outn 0 $target 0.02 0.05 48]
[decks::walk_steps vcmfb outp outn 0 $target 0.02 0.05 48]
[decks::walk_steps both outp outn 0 $target 0.02 0.05 48]
let sump_error = sump_middle - 0.3012
let vcmfb_error = vcmfb_middle - 0.651
echo \"walk result \$&walk_done \$&walk_steps \$&sump_error \$&vcmfb_error\"
.endc
.end"
    close $channel
    set log [exec ngspice -b $deck 2>@1]
    if {![regexp {walk first (\S+)} $log -> first] || $first >= 48} {
        return [list 0 48 1 1]
    }
    file delete -force $directory
    if {![regexp {walk result (\S+) (\S+) (\S+) (\S+)} $log -> done steps sump vcmfb]} {
        error "the walk printed no result"
    }
    return [list $done $steps $sump $vcmfb]
}
lassign [walk_result 0.9] done steps sump vcmfb
puts "model_test: walk from both outputs clipped took $steps steps, left $sump V and $vcmfb V"
check "the walk from both outputs clipped converges" {$done == 1 && $steps < 48}
check "the walk finds the summing level" {abs($sump) < 1e-10}
check "the walk finds vcmfb" {abs($vcmfb) < 1e-10}
lassign [walk_result 1.9] done steps sump vcmfb
check "a common mode out of reach leaves the walk unconverged" {$done == 0 && $steps == 48}

# Static levels from the model's equation
puts "model_test: static levels"
set charges [model::code_charges [dict create cu_p [lrepeat 8 0.5e-12] cu_n [lrepeat 8 0.5e-12]]]
check "code 8 moves 3.2 pC" {[near [lindex $charges 8] 3.2e-12 1e-24]}
check "code 4 moves nothing" {[near [lindex $charges 4] 0.0 1e-24]}
set levels [model::static_levels $charges 8e-12 4e-12 4e-12 {0 0 0 0 0}]
check "an ideal OTA holds code 8 at 0.8 V" {[near [lindex $levels 8] 0.8 1e-12]}
set levels [model::static_levels $charges 8e-12 4e-12 4e-12 {1e-4 0 0 0 0}]
check "1/A of 1e-4 lowers code 8 by its loop share" {[near [lindex $levels 8] [expr {3.2e-12 / (4e-12 + 1e-4 * (12e-12 / 0.75 - 8e-12))}] 1e-12]}
set model_levels {-0.8 -0.6 -0.4 -0.2 0 0.2 0.4 0.6 0.8}
set transistor [lmap x $model_levels {expr {0.002 + 1.01 * $x + 2.22e-4 * $x ** 3 + 1e-5 * $x ** 2}}]
lassign [model::level_differences $transistor $model_levels] differences worst
check "a cubic of -95 dBc at -3 dBFS and a small square leave 33.6 uV at code 8" {[near $worst 33.57e-6 0.01e-6]}
check "code 4 keeps the square's share, -2.7 uV" {[near [lindex $differences 4] -2.667e-6 0.001e-6]}
set transistor [lmap x $model_levels {expr {0.002 + 1.01 * $x - 2.22e-4 * $x ** 3 + 1e-5 * $x ** 2}}]
lassign [model::level_differences $transistor $model_levels] differences worst
check "the cubic reversed puts the worst, 33.6 uV, at code 0" {[near $worst 33.57e-6 0.01e-6] && [near [lindex $differences 0] $worst 1e-12]}
check "eight codes fail" {[fails {model::level_differences [lrange $transistor 1 end] [lrange $model_levels 1 end]}]}
check "a garbled level fails" {[fails {model::level_differences [lreplace $transistor 3 3 0.1.2] $model_levels}]}

# Broken model output
puts "model_test: broken model output"
check "a missing output fails" {[fails {spectrum::read_columns [file join $cases no_such.dat] {shaped_noisy}}]}
check "a garbled output fails" {[fails {spectrum::read_columns [file join $cases model_output_garbled.dat] {shaped_noisy thermometer_noisy}}]}
check "a missing column fails" {[fails {spectrum::read_columns [file join $cases model_output_garbled.dat] {shaped_drawn}}]}
check "a record of 1000 samples fails" {[fails {spectrum::power [lrepeat 1000 0.0]}]}

finish model_test
