# Encoder through the stock flow

source [file join [file dirname [info script]] cpu_time.tcl]

namespace eval flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corners {
        slow sky130_fd_sc_hd__ss_n40C_1v60.lib
        fast sky130_fd_sc_hd__ff_n40C_1v95.lib
    }
}

proc flow::read_text {path} {
    if {![file readable $path]} {
        error "no report $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Liberty file of each corner in the flow's configuration
proc flow::config_libraries {text} {
    set libraries [dict create]
    if {![regexp -line {^export CORNERS = (.*)$} $text -> names]} {
        error "the configuration sets no CORNERS"
    }
    foreach corner $names {
        set key [string toupper $corner]_LIB_FILES
        if {![regexp -line "^export $key = (\\S+)\\s*\$" $text -> path]} {
            error "the configuration gives no single $key"
        }
        dict set libraries $corner [file tail $path]
    }
    return $libraries
}

# Count the detailed router's violations
# The report lists each violation under a 'violation type:' line and is
# empty when there is none, so the router's last count in its log must
# agree with it.
proc flow::route_violations {report log} {
    set count 0
    foreach line [split [read_text $report] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[string match "violation type:*" $line]} {
            incr count
        } elseif {![regexp {^\s} $line] || $count == 0} {
            error "$report holds '$line', not a violation"
        }
    }
    set logged [regexp -all -inline {Number of violations = (\d+)\.} [read_text $log]]
    if {[llength $logged] == 0} {
        error "$log gives no count of violations"
    }
    set last [lindex $logged end]
    if {$last != $count} {
        error "$log ends with $last violations, $report lists $count"
    }
    return $count
}

# Nets that break the antenna rule, from an OpenROAD log
proc flow::antenna_violations {text} {
    set found [regexp -all -inline {Found (\S+) net violations} $text]
    if {[llength $found] != 2} {
        error "the log gives the antenna check [expr {[llength $found] / 2}] times, not once"
    }
    set count [lindex $found 1]
    if {![string is digit -strict $count]} {
        error "antenna net count '$count' is not a count"
    }
    return $count
}

# Worst setup (max) or hold (min) slack in ns, from report_worst_slack
proc flow::worst_slack {text kind} {
    set found [regexp -all -inline -line "^worst slack $kind (\\S+)\\s*\$" $text]
    if {[llength $found] != 2} {
        error "the log gives the worst $kind slack [expr {[llength $found] / 2}] times, not once"
    }
    set slack [lindex $found 1]
    if {![regexp {^-?[0-9]+(\.[0-9]+)?$} $slack]} {
        error "worst $kind slack '$slack' is not a time"
    }
    return $slack
}

# Least of each slack over the corners
proc flow::worst {slacks} {
    if {[llength $slacks] == 0} {
        error "no corner was timed"
    }
    return [tcl::mathfunc::min {*}$slacks]
}

# Time the routed block at one corner with the derated constraints
proc flow::time_corner {work corner library} {
    variable root
    set results [file join $work results sky130hd encoder base]
    set script [file join $work sta_$corner.tcl]
    set channel [open $script w]
    puts $channel "read_liberty $library"
    puts $channel "read_db [file join $results 6_final.odb]"
    puts $channel "read_sdc [file join $root flow encoder.sdc]"
    puts $channel "set_propagated_clock \[all_clocks\]"
    puts $channel "read_spef [file join $results 6_final.spef]"
    puts $channel "report_checks -path_delay max -format full_clock_expanded"
    puts $channel "report_checks -path_delay min -format full_clock_expanded"
    puts $channel "report_worst_slack -max -digits 4"
    puts $channel "report_worst_slack -min -digits 4"
    puts $channel "check_antennas"
    close $channel
    set log [file join $work sta_$corner.log]
    if {[catch {exec openroad -no_init -no_splash -exit -threads 1 $script >& $log}]} {
        error "OpenSTA stopped at the $corner corner, see $log"
    }
    return [read_text $log]
}

proc flow::run {} {
    variable root
    variable corners
    if {![info exists ::env(FLOW_HOME)] || ![info exists ::env(PDK_ROOT)]} {
        error "FLOW_HOME and PDK_ROOT must be set"
    }
    set library_folder [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]

    # Time the corners that the flow repaired
    set repaired [config_libraries [read_text [file join $root flow config.mk]]]
    foreach {corner library} $corners {
        if {![dict exists $repaired $corner] || [dict get $repaired $corner] ne $library} {
            error "flow/config.mk does not repair the $corner corner with $library"
        }
    }

    # Start from an empty work folder
    set work [file join $root build flow]
    file delete -force $work
    file mkdir $work

    # Run the stock flow to the final database
    puts "flow: stock flow on sky130hd, log in build/flow/flow.log"
    set start [clock milliseconds]
    if {[catch {exec make -C $::env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
                    WORK_HOME=$work ARDIVO_ROOT=$root NUM_CORES=1 >& [file join $work flow.log]}]} {
        error "the flow stopped, see [file join $work flow.log]"
    }
    puts [format "flow: routed in %.0f s" [expr {([clock milliseconds] - $start) / 1000.0}]]

    # Router and antenna violations
    set reports [file join $work reports sky130hd encoder base]
    set logs [file join $work logs sky130hd encoder base]
    set routing [route_violations [file join $reports 5_route_drc.rpt] [file join $logs 5_2_route.log]]

    # Slack at each corner
    set setup {}
    set hold {}
    foreach {corner library} $corners {
        set text [time_corner $work $corner [file join $library_folder $library]]
        set antenna [antenna_violations $text]
        lappend setup [worst_slack $text max]
        lappend hold [worst_slack $text min]
        puts [format "flow: %s corner, setup slack %.4f ns, hold slack %.4f ns, %d antenna nets" \
                  $corner [lindex $setup end] [lindex $hold end] $antenna]
    }
    puts "flow: $routing routing violations"
    return [list violations [expr {$routing + $antenna}] \
                setup_slack_ns [worst $setup] hold_slack_ns [worst $hold]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {flow::run} figures]} {
        puts stderr "flow: $figures"
        cpu_time::report flow
        exit 1
    }
    cpu_time::report flow
    puts "violations = [dict get $figures violations]"
    puts [format "setup_slack_ns = %.4f" [dict get $figures setup_slack_ns]]
    puts [format "hold_slack_ns = %.4f" [dict get $figures hold_slack_ns]]
}
