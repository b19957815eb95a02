# Settling of the stretched transfer phase

source [file join [file dirname [info script]] measure.tcl]

if {[catch {
    set directory $::env(SIGNOFF_DIR)
    set table [measure::read_table [file join $directory settle.dat] {time v(outp) v(outn) v(xcore.p2)}]
    set times [dict get $table time]
    set phase [dict get $table v(xcore.p2)]
    set threshold [expr {[tcl::mathfunc::max {*}$phase] / 2}]
    set edges [measure::rising_edges $times $phase $threshold]
    if {[llength $edges] == 0} {
        error "the transfer phase never rises"
    }
    set start [lindex $edges end]
    set difference [measure::difference [dict get $table v(outp)] [dict get $table v(outn)]]
    set settle [measure::settle_time $times $difference $start 1e-3]
    set step [expr {[lindex $difference end] - [measure::value_at $times $difference $start]}]
} message]} {
    puts stderr "post_settle: $message"
    exit 1
}

puts [format "post_settle: %+.4f V step from the transfer phase at %.2f ns" $step [expr {$start * 1e9}]]
puts [format "time_ns = %.4g" [expr {$settle * 1e9}]]
puts [format "step_v = %.5g" $step]
