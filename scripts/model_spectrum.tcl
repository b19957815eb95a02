# Model spectrum measurements

package require math::fourier

namespace eval spectrum {
    variable rate 3.072e6
    variable band 20e3
    variable full_scale 0.8
}

# Read named columns from a table with a header line
proc spectrum::read_columns {path names} {
    if {![file readable $path]} {
        error "no model output $path"
    }
    set channel [open $path r]
    set header [gets $channel]
    set positions {}
    foreach name $names {
        set position [lsearch -exact $header $name]
        if {$position < 0} {
            close $channel
            error "$path has no column $name"
        }
        lappend positions $position
        set column($name) {}
    }
    set width [llength $header]
    set row 1
    while {[gets $channel line] >= 0} {
        incr row
        if {[llength $line] != $width} {
            close $channel
            error "$path line $row has [llength $line] fields, not $width"
        }
        foreach name $names position $positions {
            set value [lindex $line $position]
            if {![string is double -strict $value]} {
                close $channel
                error "$path line $row holds '$value', not a number"
            }
            lappend column($name) $value
        }
    }
    close $channel
    set result {}
    foreach name $names {
        lappend result $name $column($name)
    }
    return $result
}

# Four-term Blackman-Harris window
# It is kept for each length, because every spectrum of a run takes the same one.
proc spectrum::window {count} {
    variable windows
    if {[info exists windows($count)]} {
        return $windows($count)
    }
    set result {}
    set step [expr {2.0 * acos(-1) / $count}]
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$step * $k}]
        lappend result [expr {0.35875 - 0.48829 * cos($x) + 0.14128 * cos(2 * $x) - 0.01168 * cos(3 * $x)}]
    }
    set windows($count) $result
    return $result
}

# Windowed DFT bins from 0 to the band's edge, for each record
# Two real records share one complex transform (the first as the real part,
# the second as the imaginary part), which halves the transforms of a model
# run. Each record's bins are split out again from X[k] and X[N-k].
proc spectrum::bins {records} {
    set results {}
    for {set index 0} {$index < [llength $records]} {incr index 2} {
        set first [lindex $records $index]
        set paired [expr {$index + 1 < [llength $records]}]
        set second [expr {$paired ? [lindex $records $index+1] : {}}]
        set count [llength $first]
        if {$count < 64 || ($count & ($count - 1)) != 0} {
            error "a spectrum needs a power of two of at least 64 samples, not $count"
        }
        if {$paired && [llength $second] != $count} {
            error "records of [llength $second] and $count samples can't share a transform"
        }
        set weights [window $count]

        # Window and transform
        if {$paired} {
            set input [lmap a $first b $second weight $weights {list [expr {$a * $weight}] [expr {$b * $weight}]}]
        } else {
            set input [lmap a $first weight $weights {expr {$a * $weight}}]
        }
        set transform [math::fourier::dft $input]

        # Split the two records' bins
        set last [band_bins $count]
        set one {}
        set two {}
        for {set k 0} {$k <= $last} {incr k} {
            lassign [lindex $transform $k] re im
            if {!$paired} {
                lappend one [list $re $im]
                continue
            }
            lassign [lindex $transform [expr {($count - $k) % $count}]] mirror_re mirror_im
            lappend one [list [expr {($re + $mirror_re) / 2.0}] [expr {($im - $mirror_im) / 2.0}]]
            lappend two [list [expr {($im + $mirror_im) / 2.0}] [expr {($mirror_re - $re) / 2.0}]]
        }
        lappend results $one
        if {$paired} {
            lappend results $two
        }
    }
    return $results
}

# One-sided mean-square power per bin up to the band's edge, for each record
# A bin range sums to the power in it.
proc spectrum::powers {records} {
    set results {}
    foreach record $records bins [bins $records] {
        set count [llength $record]
        set energy 0.0
        foreach weight [window $count] {
            set energy [expr {$energy + $weight * $weight}]
        }
        set scale [expr {2.0 / ($count * $energy)}]
        lappend results [lmap bin $bins {
            lassign $bin re im
            expr {$scale * ($re * $re + $im * $im)}
        }]
    }
    return $results
}

proc spectrum::power {samples} {
    return [lindex [powers [list $samples]] 0]
}

proc spectrum::band_bins {count} {
    variable rate
    variable band
    return [expr {int(floor($band * $count / $rate))}]
}

# Power from DC to the band's edge of a record with no mean
# Bin 0 holds only the window's leakage of the lowest bins, so it is summed
# once, as a one-sided spectrum has it. Nothing is dropped near DC, because
# the whole 20 Hz to 20 kHz band counts, and a bin is 47 Hz wide.
proc spectrum::band_power {powers count} {
    set last [band_bins $count]
    set sum [expr {[lindex $powers 0] / 2.0}]
    for {set k 1} {$k <= $last} {incr k} {
        set sum [expr {$sum + [lindex $powers $k]}]
    }
    return $sum
}

# In-band power of each record, two records a transform
proc spectrum::band_powers {records} {
    return [lmap record $records powers [powers $records] {band_power $powers [llength $record]}]
}

# Record less its mean and its best sine on a coherent bin
# Returns the rest and the sine's peak. Sine and cosine on a whole bin are
# orthogonal to each other and to a constant over the record.
proc spectrum::remove_tone {samples tone} {
    set count [llength $samples]
    if {$count < 64} {
        error "a record of $count samples is too short"
    }
    set mean [expr {[tcl::mathop::+ {*}$samples] / double($count)}]
    if {$tone < 0} {
        return [list [lmap x $samples {expr {$x - $mean}}] 0.0]
    }
    set step [expr {2.0 * acos(-1) * $tone / $count}]
    set a 0.0
    set b 0.0
    set n 0
    foreach x $samples {
        set a [expr {$a + $x * cos($step * $n)}]
        set b [expr {$b + $x * sin($step * $n)}]
        incr n
    }
    set a [expr {2.0 * $a / $count}]
    set b [expr {2.0 * $b / $count}]
    set rest {}
    set n 0
    foreach x $samples {
        lappend rest [expr {$x - $mean - $a * cos($step * $n) - $b * sin($step * $n)}]
        incr n
    }
    return [list $rest [expr {hypot($a, $b)}]]
}

# In-band error power of a record and the peak of its tone
proc spectrum::error_power {samples tone} {
    lassign [tone_rest $samples $tone] rest amplitude
    return [list [band_power [power $rest] [llength $samples]] $amplitude]
}

# Record less its mean and its tone, which must lie on an in-band bin
proc spectrum::tone_rest {samples tone} {
    if {$tone > [band_bins [llength $samples]]} {
        error "tone bin $tone lies outside the band"
    }
    if {$tone == 0} {
        error "a tone on bin 0 is no tone"
    }
    return [remove_tone $samples $tone]
}

# In-band SNDR of a tone on a coherent bin, the error's rms and the tone's peak
# Noise power, when given, is added to the record's own error, as the
# expected power of noise that the record does not carry.
proc spectrum::sndr {samples tone {noise 0.0}} {
    return [sndr_of [error_power $samples $tone] $noise]
}

# SNDR from an error power and tone peak that error_power gave
proc spectrum::sndr_of {measured {noise 0.0}} {
    lassign $measured error amplitude
    if {$noise < 0} {
        error "a noise power of $noise is negative"
    }
    set error [expr {$error + $noise}]
    if {$error <= 0 || $amplitude <= 0} {
        error "the spectrum has no tone or no error"
    }
    set signal [expr {$amplitude * $amplitude / 2.0}]
    return [list [expr {10 * log10($signal / $error)}] [expr {sqrt($error)}] $amplitude]
}

# Output less the best gain and offset fit of a reference
proc spectrum::residual {output reference} {
    set count [llength $output]
    if {$count < 2 || $count != [llength $reference]} {
        error "a residual needs two equal records"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $reference y $output {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set denominator [expr {$count * $sxx - $sx * $sx}]
    if {abs($denominator) < 1e-30} {
        error "the reference does not vary"
    }
    set gain [expr {($count * $sxy - $sx * $sy) / $denominator}]
    set offset [expr {($sy - $gain * $sx) / $count}]
    return [lmap x $reference y $output {expr {$y - $gain * $x - $offset}}]
}

# In-band rms of an error record, less its mean and a tone's bin when given
proc spectrum::inband_rms {samples {tone -1}} {
    lassign [remove_tone $samples $tone] rest
    return [expr {sqrt([band_power [power $rest] [llength $samples]])}]
}

# Shaping gain from two noise-free runs on drawn and ideal weights
# Each coding's mismatch error is its drawn output less the fitted ideal one.
# Returns the gain in dB and both in-band rms errors.
proc spectrum::shaping_gain {shaped_drawn shaped_ideal thermometer_drawn thermometer_ideal} {
    set shaped [inband_rms [residual $shaped_drawn $shaped_ideal]]
    set thermometer [inband_rms [residual $thermometer_drawn $thermometer_ideal]]
    return [shaping_of $shaped $thermometer]
}

# Shaping gain in dB from the two codings' in-band rms errors, with both errors
proc spectrum::shaping_of {shaped thermometer} {
    if {$shaped <= 0} {
        error "the shaped run shows no mismatch error"
    }
    if {$thermometer <= 0} {
        error "the thermometer run shows no mismatch error"
    }
    return [list [expr {20 * log10($thermometer / $shaped)}] $shaped $thermometer]
}

# Amplitude spectrum in dBFS of each record, one line a bin from bin 1 to the band's edge
proc spectrum::dbfs {records} {
    variable full_scale
    set results {}
    foreach record $records bins [bins $records] {
        set gain [tcl::mathop::+ {*}[window [llength $record]]]
        lappend results [lmap bin [lrange $bins 1 end] {
            lassign $bin re im
            set amplitude [expr {2.0 * hypot($re, $im) / $gain}]
            expr {20 * log10(max($amplitude, 1e-15) / $full_scale)}
        }]
    }
    return $results
}
