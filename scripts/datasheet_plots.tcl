# Datasheet plots
#
# Usage: tclsh scripts/datasheet_plots.tcl OUTPUT_DIR SPECTRUM LEVELS SETTLE LOOP NOISE
# SPECTRUM is the model's spectrum.dat. The others are a bench's run
# folder, for example build/signoff/ardivo/spec/levels/tt.

source [file join [file dirname [info script]] measure.tcl]

namespace eval plots {
    variable period 325.5208e-9
}

# Read a spectrum with a "#" header of frequency_hz shaped_dbfs thermometer_dbfs
# The model's header goes on after a comma with the output mode and noise source.
proc plots::read_spectrum {path} {
    if {![file readable $path]} {
        error "no spectrum $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set header [string trim [lindex [split [string trimleft [lindex $lines 0] #] ,] 0]]
    if {[string index [lindex $lines 0] 0] ne "#" || $header ne "frequency_hz shaped_dbfs thermometer_dbfs"} {
        error "$path does not start with the header # frequency_hz shaped_dbfs thermometer_dbfs"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[string index [string trim $line] 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            error "$path line $number has [llength $fields] fields, not 3"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "$path line $number holds '$field', not a number"
            }
        }
        if {[lindex $fields 0] <= 0} {
            error "$path line $number has a frequency that is not positive"
        }
        lappend rows $fields
    }
    if {[llength $rows] < 2} {
        error "$path holds fewer than two frequencies"
    }
    return $rows
}

# Held levels of the nine codes and their INL against the best line
# The last read of a run is taken while the elements sample the next code,
# which moves it by tens of microvolts, so each level is extrapolated from
# the window samples before it.
proc plots::levels {codes held run window} {
    set levels {}
    foreach entry [measure::code_runs $codes $run] {
        lassign $entry code start end
        set first [expr {$end + $measure::latency - 1 - $window}]
        dict set levels $code [measure::settled_level $held $first $window]
    }
    if {[dict keys $levels] ne {0 1 2 3 4 5 6 7 8}} {
        error "the levels run holds codes [dict keys $levels], not 0 to 8 in order"
    }
    lassign [measure::fit_line [dict keys $levels] [dict values $levels]] gain offset
    set rows {}
    foreach {code level} $levels {
        lappend rows [list $code $level [expr {$level - ($gain * $code + $offset)}]]
    }
    return $rows
}

# Magnitude in dB and phase in degrees, unwrapped from the lowest frequency
proc plots::bode {frequencies real_parts imaginary_parts} {
    if {[llength $frequencies] < 2 || [llength $frequencies] != [llength $real_parts]
            || [llength $frequencies] != [llength $imaginary_parts]} {
        error "a loop gain needs equal lists of at least two points"
    }
    set pi [expr {acos(-1)}]
    set rows {}
    set previous {}
    foreach frequency $frequencies re $real_parts im $imaginary_parts {
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude <= 0} {
            error "the loop gain is zero at $frequency Hz"
        }
        set phase [expr {atan2($im, $re) * 180 / $pi}]
        if {$previous ne {}} {
            set phase [expr {$phase - 360.0 * round(($phase - $previous) / 360.0)}]
        }
        set previous $phase
        lappend rows [list $frequency [expr {20 * log10($magnitude)}] $phase]
    }
    return $rows
}

# Differential output around the last rise of the transfer phase, time in
# ns from that edge, and the final value
proc plots::settling {table before after} {
    set times [dict get $table time]
    set phase [dict get $table v(xcore.p2)]
    set edges [measure::rising_edges $times $phase [expr {[tcl::mathfunc::max {*}$phase] / 2}]]
    if {[llength $edges] == 0} {
        error "the transfer phase never rises"
    }
    set start [lindex $edges end]
    set difference [measure::difference [dict get $table v(outp)] [dict get $table v(outn)]]
    set rows {}
    foreach time $times value $difference {
        if {$time >= $start - $before && $time <= $start + $after} {
            lappend rows [list [expr {($time - $start) * 1e9}] $value]
        }
    }
    if {[llength $rows] < 2} {
        error "the settling trace has no points around the transfer phase"
    }
    return [list $rows [lindex $difference end] [measure::value_at $times $difference $start]]
}

# Noise spectrum as frequency and density, from a wrdata file of one vector
proc plots::noise_density {path} {
    set table [measure::read_table $path]
    set names [dict keys $table]
    if {[llength $names] != 2 || ![string match *onoise_spectrum [lindex $names 1]]} {
        error "$path holds [join $names {, }], not a frequency and an output noise spectrum"
    }
    set rows {}
    foreach frequency [dict get $table [lindex $names 0]] density [dict get $table [lindex $names 1]] {
        if {$density <= 0} {
            error "$path has a density that is not positive at $frequency Hz"
        }
        lappend rows [list $frequency $density]
    }
    return $rows
}

# What a run folder simulated
proc plots::source_of {folder} {
    set cells [file join $folder cells.spice]
    if {![file readable $cells]} {
        error "no cells.spice in $folder"
    }
    set channel [open $cells r]
    set text [read $channel]
    close $channel
    if {[string match "*extracted by Magic*" $text]} {
        return "transistors, schematic with the extracted dac_array"
    }
    return "transistors, schematic"
}

# Corner and commit of a run folder, for the plot titles
proc plots::run_label {folder} {
    set label "run $folder"
    if {[file readable [file join $folder run.sp]]} {
        set channel [open [file join $folder run.sp] r]
        set first [gets $channel]
        close $channel
        if {[regexp {^\* run at (.*)$} $first -> corner]} {
            append label ", $corner"
        }
    }
    return $label
}

proc plots::write_rows {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

# Run gnuplot on a script
proc plots::gnuplot {script} {
    if {[catch {exec gnuplot << $script} message]} {
        error "gnuplot failed: $message"
    }
}

proc plots::header {output title subtitle} {
    return "set terminal pngcairo noenhanced size 720,460 font 'sans,9'\nset output '$output'\nset title \"$title\\n$subtitle\" font 'sans,8'\nset grid\nset key top left\n"
}

proc plots::main {output spectrum levels_run settle_run loop_run noise_run commit} {
    variable period
    file mkdir $output
    set data [file join $output data]
    file mkdir $data

    # Spectrum of the model in both coding modes
    puts "datasheet_plots: spectrum from $spectrum"
    set rows [read_spectrum $spectrum]
    write_rows [file join $data spectrum.txt] $rows
    set source [expr {[string match */spec/model* [file normalize $spectrum]] ? "model" : "test input, not a model run"}]
    gnuplot "[header [file join $output spectrum.png] {Output spectrum with and without shaping} "$source\\n$spectrum, $commit"]
set logscale x
set key top right
set xlabel 'frequency (Hz)'
set ylabel 'dBFS'
set arrow from 20000, graph 0 to 20000, graph 1 nohead dashtype 2
plot '[file join $data spectrum.txt]' using 1:3 with lines title 'thermometer coding', '' using 1:2 with lines title 'shaping'
"

    # Held levels and INL
    puts "datasheet_plots: levels from $levels_run"
    set codes [measure::read_codes tests/cases/levels_codes.txt]
    set held [measure::held_output [file join $levels_run levels.dat] $period [expr {[llength $codes] + $measure::latency}]]
    set rows [lmap row [levels $codes $held 10 5] {
        lassign $row code level inl
        list $code $level [expr {$inl * 1e6}]
    }]
    write_rows [file join $data levels.txt] $rows
    gnuplot "[header [file join $output levels.png] {Held output levels and INL} "[source_of $levels_run]\\n[run_label $levels_run], $commit"]
set xlabel 'code'
set ylabel 'held differential output (V)'
set y2label 'INL against the best line (uV)'
set y2tics
set ytics nomirror
set xtics 1
plot '[file join $data levels.txt]' using 1:2 with linespoints title 'level', '' using 1:3 axes x1y2 with linespoints title 'INL'
"

    # Settling of the full-scale step
    puts "datasheet_plots: settling from $settle_run"
    set table [measure::read_table [file join $settle_run settle.dat] {time v(outp) v(outn) v(xcore.p2)}]
    lassign [settling $table 20e-9 200e-9] rows final initial
    set step [expr {$final - $initial}]
    set rows [lmap row $rows {
        lassign $row time value
        list $time $value [expr {100 * ($value - $final) / $step}]
    }]
    write_rows [file join $data settle.txt] $rows
    gnuplot "[header [file join $output settle.png] {Full-scale step in one transfer phase} "[source_of $settle_run]\\n[run_label $settle_run], $commit"]
set multiplot layout 2,1
set xrange \[-20:200\]
set ylabel 'differential output (V)'
plot '[file join $data settle.txt]' using 1:2 with lines title 'output'
unset title
set key bottom right
set xlabel 'time from the transfer phase (ns)'
set ylabel 'error (% of the step)'
set yrange \[-0.5:0.5\]
set arrow from 140, graph 0 to 140, graph 1 nohead dashtype 2
plot '' using 1:3 with lines title 'output less its final value', 0.1 with lines dashtype 3 title '0.1% band', -0.1 with lines dashtype 3 notitle
unset multiplot
"

    # Loop gain in both phases
    puts "datasheet_plots: loop gain from $loop_run"
    set plots {}
    foreach phase {2 1} {
        set table [measure::read_table [file join $loop_run loop_dm_$phase.dat] {frequency loop_re loop_im}]
        write_rows [file join $data loop_$phase.txt] [bode [dict get $table frequency] [dict get $table loop_re] [dict get $table loop_im]]
    }
    gnuplot "[header [file join $output loop.png] {Differential loop gain, switches frozen in each phase} "[source_of $loop_run]\\n[run_label $loop_run], $commit"]
set logscale x
set key bottom left
set xlabel 'frequency (Hz)'
set ylabel 'gain (dB)'
set y2label 'phase (deg)'
set y2tics
set ytics nomirror
plot '[file join $data loop_2.txt]' using 1:2 with lines title 'gain, transfer phase', '' using 1:3 axes x1y2 with lines dashtype 2 title 'phase, transfer phase', '[file join $data loop_1.txt]' using 1:2 with lines title 'gain, sample phase', '' using 1:3 axes x1y2 with lines dashtype 2 title 'phase, sample phase'
"

    # Output noise in both phases
    puts "datasheet_plots: noise from $noise_run"
    foreach phase {2 1} {
        write_rows [file join $data noise_$phase.txt] [noise_density [file join $noise_run noise_phi$phase.dat]]
    }
    gnuplot "[header [file join $output noise.png] {In-band differential output noise, .noise estimate with the switches frozen} "[source_of $noise_run]\\n[run_label $noise_run], $commit"]
set logscale xy
set xlabel 'frequency (Hz)'
set ylabel 'output noise (V/sqrt(Hz))'
set format y '%.0e'
plot '[file join $data noise_2.txt]' using 1:2 with lines title 'transfer phase', '[file join $data noise_1.txt]' using 1:2 with lines title 'sample phase'
"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 6} {
        puts stderr "usage: tclsh scripts/datasheet_plots.tcl OUTPUT_DIR SPECTRUM LEVELS SETTLE LOOP NOISE"
        exit 2
    }
    if {[catch {exec git rev-parse --short HEAD} commit]} {
        set commit "plotted outside git"
    } else {
        set commit "plotted at commit $commit"
    }
    if {[catch {plots::main {*}$argv $commit} message]} {
        puts stderr "datasheet_plots: $message"
        exit 1
    }
    puts "datasheet_plots: wrote five plots in [lindex $argv 0]"
}
