# Boot switch on-resistance and oxide stress

source [file join [file dirname [info script]] measure.tcl]

# Sense resistor of each switch output, and the on edge
set sense 100e3
set on_edge 40e-9

if {[catch {
    set directory $::env(SIGNOFF_DIR)
    set levels [measure::read_values [file join $directory boot_switch.txt]]
    lassign [measure::worst_oxide [measure::read_values [file join $directory boot_oxide.txt]]] place worst
    foreach {name value} [measure::pick $levels {vin_low vout_low vin_mid vout_mid vin_high vout_high settle supply}] {
        if {$value <= 0} {
            error "$name was not measured"
        }
        set $name $value
    }
    if {$settle <= $on_edge} {
        error "the output settles before the on edge"
    }

    # Highest gate late in the off phase, or the switch has latched on
    lassign [measure::most [measure::pick $levels {off_low off_mid off_high}]] off_name off_worst
    if {$off_worst < -0.5 || $off_worst > 0.1} {
        error [format "the gate of %s is at %.4g V late in the off phase, not discharged" $off_name $off_worst]
    }

    set ron {}
    foreach {name level} {ron_0v5 low ron_0v9 mid ron_1v3 high} {
        set input [set vin_$level]
        set output [set vout_$level]
        lappend ron $name [expr {($input - $output) / ($output / $sense)}]
    }
} message]} {
    puts stderr "post_boot_switch: $message"
    exit 1
}

puts [format "post_boot_switch: highest gate late in the off phase %.6g V" $off_worst]
puts [format "post_boot_switch: worst oxide voltage %.6g V at %s" $worst $place]
foreach {name value} $ron {
    puts [format "%s = %.6g" $name $value]
}
puts [format "settle_ns = %.6g" [expr {($settle - $on_edge) * 1e9}]]
puts [format "max_oxide_v = %.6g" $worst]
puts [format "vdd_v = %.6g" $supply]
puts [format "oxide_headroom_v = %.6g" [expr {$supply - $worst}]]
