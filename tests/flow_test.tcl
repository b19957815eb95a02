# Flow report tests

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts flow.tcl]
source [file join $here harness.tcl]
set cases [file join $here cases]

proc case_file {name} {
    return [file join $::cases $name]
}

# Corner libraries of the flow's configuration
puts "flow_test: flow configuration"
set libraries [flow::config_libraries [flow::read_text [case_file flow_config_good.mk]]]
check "slow corner takes slow.lib" {[dict get $libraries slow] eq "slow.lib"}
check "fast corner takes fast.lib" {[dict get $libraries fast] eq "fast.lib"}
set libraries [flow::config_libraries [flow::read_text [file join $here .. flow config.mk]]]
check "the project's slow corner is the script's" {[dict get $libraries slow] eq [dict get $flow::corners slow]}
check "the project's fast corner is the script's" {[dict get $libraries fast] eq [dict get $flow::corners fast]}
check "configuration without CORNERS fails" {
    [fails {flow::config_libraries [flow::read_text [case_file flow_config_no_corners.mk]]}]}
check "configuration without the fast library fails" {
    [fails {flow::config_libraries [flow::read_text [case_file flow_config_no_fast.mk]]}]}
check "two slow libraries fail" {
    [fails {flow::config_libraries [flow::read_text [case_file flow_config_two_slow.mk]]}]}

# Router violations
puts "flow_test: routing reports"
check "empty report after a clean last pass is 0" {
    [flow::route_violations [case_file flow_drc_empty.rpt] [case_file flow_route_zero.log]] == 0}
check "two listed violations are 2" {
    [flow::route_violations [case_file flow_drc_two.rpt] [case_file flow_route_two.log]] == 2}
check "empty report after a pass with violations fails" {
    [fails {flow::route_violations [case_file flow_drc_empty.rpt] [case_file flow_route_two.log]}]}
check "log without a count fails" {
    [fails {flow::route_violations [case_file flow_drc_empty.rpt] [case_file flow_route_no_count.log]}]}
check "unparsed report line fails" {
    [fails {flow::route_violations [case_file flow_drc_garbled.rpt] [case_file flow_route_two.log]}]}
check "missing report fails" {
    [fails {flow::route_violations [case_file no_such.rpt] [case_file flow_route_zero.log]}]}

# Slack and antenna nets from the timing logs
puts "flow_test: timing logs"
set slow [flow::read_text [case_file flow_sta_slow.log]]
set fast [flow::read_text [case_file flow_sta_fast.log]]
check "slow setup slack is 139.9118 ns" {[near [flow::worst_slack $slow max] 139.9118 1e-9]}
check "slow hold slack is -0.042 ns" {[near [flow::worst_slack $slow min] -0.042 1e-9]}
check "fast hold slack is 0.1051 ns" {[near [flow::worst_slack $fast min] 0.1051 1e-9]}
check "3 antenna nets read as 3" {[flow::antenna_violations $slow] == 3}
check "no antenna net reads as 0" {[flow::antenna_violations $fast] == 0}
check "worst hold is the slow corner's" {[near [flow::worst {-0.042 0.1051}] -0.042 1e-9]}
check "worst hold is the slow corner's, other order" {[near [flow::worst {0.1051 -0.042}] -0.042 1e-9]}
check "worst setup is the slow corner's" {[near [flow::worst {139.9118 141.458}] 139.9118 1e-9]}
check "worst setup is the slow corner's, other order" {[near [flow::worst {141.458 139.9118}] 139.9118 1e-9]}

# Missing and garbled timing
puts "flow_test: broken timing logs"
set garbled [flow::read_text [case_file flow_sta_garbled.log]]
set twice [flow::read_text [case_file flow_sta_twice.log]]
check "unbounded slack fails" {[fails {flow::worst_slack $garbled max}]}
check "garbled antenna count fails" {[fails {flow::antenna_violations $garbled}]}
check "slack given twice fails" {[fails {flow::worst_slack $twice max}]}
check "antenna check given twice fails" {[fails {flow::antenna_violations $twice}]}
check "missing slack fails" {[fails {flow::worst_slack "worst slack max 1.0" min}]}
check "missing antenna check fails" {[fails {flow::antenna_violations "worst slack max 1.0"}]}
check "no corner fails" {[fails {flow::worst {}}]}
check "missing timing log fails" {[fails {flow::read_text [case_file no_such.log]}]}

finish flow_test
