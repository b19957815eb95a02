# In-band noise of the frozen integrator

namespace eval noise {}

# Read the per-phase noise figures from a bench log
proc noise::read_figures {path} {
    if {![file readable $path]} {
        error "no run log $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^\s*((thermal|flicker)_uv_phi[12])\s*=\s*(\S*)\s*$} $line -> name kind value]} {
            if {![string is double -strict $value] || $value < 0} {
                error "$path gives $name as '$value', not a noise voltage"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

# Add each phase's thermal and 1/f parts and keep the worse phase
proc noise::worst_phase {figures} {
    set worst {}
    foreach phase {phi1 phi2} {
        foreach kind {thermal flicker} {
            if {![dict exists $figures ${kind}_uv_$phase]} {
                error "no ${kind}_uv_$phase figure"
            }
        }
        set thermal [dict get $figures thermal_uv_$phase]
        set flicker [dict get $figures flicker_uv_$phase]
        set total [expr {hypot($thermal, $flicker)}]
        if {$worst eq {} || $total > [dict get $worst total]} {
            set worst [dict create phase $phase total $total thermal $thermal flicker $flicker]
        }
    }
    return $worst
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {
        set log [file join $::env(SIGNOFF_DIR) run.log]
        set worst [noise::worst_phase [noise::read_figures $log]]
    } message]} {
        puts stderr "post_noise: $message"
        exit 1
    }
    puts [format "post_noise: %s is the noisier phase" [dict get $worst phase]]
    puts [format "inband_uv = %.4g" [dict get $worst total]]
    puts [format "thermal_uv = %.4g" [dict get $worst thermal]]
    puts [format "flicker_uv = %.4g" [dict get $worst flicker]]
}
