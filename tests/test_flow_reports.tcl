#!/usr/bin/env tclsh
# ==============================================================================
# test_flow_reports.tcl  known answers and bad reports for tools/flow_reports.tcl
# ==============================================================================
set root   [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root tools flow_reports.tcl]
set cases  [file join $root tests cases]
source [file join [file dirname [info script]] testlib.tcl]

# reports in the order the tool takes them, any of them replaced by name
proc run_reports {args} {
    global script cases
    array set file {route flow_route.log drc flow_drc.rpt antennas flow_antennas.log
                    slow flow_timing_slow.log fast flow_timing_fast.log}
    array set file $args
    set paths {}
    foreach key {route drc antennas slow fast} { lappend paths [file join $cases $file($key)] }
    return [run_tool $script {*}$paths]
}

# ------------------------------------------------------------------ known answers
lassign [run_reports] status output
check "reports pass"          {$status == 0}
check "last route count"      {[figure $output route_violations] eq "2"}
check "antenna net count"     {[figure $output antenna_violations] eq "3"}
check "slow setup negative"   {[figure $output setup_slack_slow_ns] == -0.4125}
check "slow hold positive"    {[figure $output hold_slack_slow_ns] == 1.4662}
check "fast setup positive"   {[figure $output setup_slack_fast_ns] == 232.4768}
check "fast hold negative"    {[figure $output hold_slack_fast_ns] == -0.0310}

lassign [run_reports slow flow_timing_fast.log fast flow_timing_slow.log] status output
check "corners kept apart"    {$status == 0 && [figure $output hold_slack_slow_ns] == -0.0310}

lassign [run_reports route flow_route_clean.log drc flow_drc_clean.rpt] status output
check "clean route is zero"   {$status == 0 && [figure $output route_violations] eq "0"}

# ------------------------------------------------------------------ bad reports
lassign [run_reports drc flow_drc_clean.rpt] status output
check "route counts disagree" {$status != 0 && [string match "*holds 0*" $output]}
lassign [run_reports route flow_route_unfinished.log] status output
check "route not complete"    {$status != 0 && [string match "*did not complete*" $output]}
lassign [run_reports route flow_route_garbled.log] status output
check "route count garbled"   {$status != 0 && [string match "*no count*" $output]}
lassign [run_reports antennas flow_timing_slow.log] status output
check "antenna count missing" {$status != 0 && [string match "*0 lines of net violations*" $output]}
lassign [run_reports slow flow_timing_unconstrained.log] status output
check "unconstrained fails"   {$status != 0 && [string match "*'INF'*" $output]}
lassign [run_reports fast flow_timing_no_hold.log] status output
check "hold missing fails"    {$status != 0 && [string match "*worst min slack*" $output]}
lassign [run_reports slow flow_timing_garbled.log] status output
check "slack garbled fails"   {$status != 0 && [string match "*232.47x8*" $output]}
lassign [run_reports fast no_such_file.log] status output
check "missing report fails"  {$status != 0 && [string match "*missing*" $output]}
check "no figure on failure"  {[figure $output route_violations] eq ""}
lassign [run_tool $script] status output
check "no argument fails"     {$status != 0 && [string match "*usage*" $output]}

report test_flow_reports
