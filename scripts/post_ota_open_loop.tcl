# OTA open-loop figures

source [file join [file dirname [info script]] measure.tcl]

# Output level and the differential swing of the two offset points
set middle 0.9
set swing 0.7
set swing_tolerance 1e-3
set devices {xtail xinp xinn xshift1_3 xshift2_3 xshift3_3 xloadp xloadn xdrivep xdriven xcasp xcasn xsourcep xsourcen}

if {[catch {
    set directory $::env(SIGNOFF_DIR)
    set checks [measure::read_values [file join $directory ota_checks.txt]]
    if {[dict get [measure::pick $checks measures_passed] measures_passed] != 1} {
        error "a measure of the bench failed"
    }
    set main [measure::read_values [file join $directory ota_open_loop.txt]]
    foreach {name value} [measure::pick $main {current_ua dc_gain gbw phase_margin p2}] {
        set $name $value
    }

    # Least saturation margin at mid-scale and at both swings
    set margins {}
    set mid [measure::read_values [file join $directory ota_saturation_mid.txt]]
    foreach {device margin} [measure::pick $mid $devices] {
        lappend margins "$device at mid-scale" $margin
    }
    set swings {}
    foreach side {plus minus} {
        set values [measure::read_values [file join $directory ota_swing_$side.txt]]
        lassign [measure::pick $values {level_p level_n}] - level_p - level_n
        if {abs(abs($level_p - $level_n) - $swing) > $swing_tolerance} {
            error [format "the outputs sit at %.4f and %.4f V, not %g V apart" $level_p $level_n $swing]
        }
        lappend swings $values
        foreach {device margin} [measure::pick $values $devices] {
            lappend margins "$device at the $side swing" $margin
        }
    }
    lassign [measure::least $margins] saturation_place saturation
    lassign [measure::swing_gains $swings $middle] plus_gain minus_gain

    # Slower side of the slew
    lassign [measure::least [measure::pick [measure::read_values [file join $directory ota_slew.txt]] \
        {rate_slew_outp rate_slew_outn}]] slew_side slew
    if {$slew <= 0} {
        error "the slew of $slew_side was not measured"
    }
} message]} {
    puts stderr "post_ota_open_loop: $message"
    exit 1
}

puts [format "post_ota_open_loop: least saturation margin %.6g V, %s" $saturation $saturation_place]
puts "post_ota_open_loop: slower side [string range $slew_side 5 end]"
foreach {name value} [list dc_gain_db $dc_gain gbw_mhz $gbw pm_deg $phase_margin second_pole_mhz $p2 \
        gain_db_at_plus_0v35 $plus_gain gain_db_at_minus_0v35 $minus_gain current_ua $current_ua \
        slew_v_per_us $slew saturation_mv [expr {$saturation * 1000}]] {
    puts [format "%s = %.6g" $name $value]
}
