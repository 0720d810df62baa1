#!/usr/bin/env tclsh
# ==============================================================================
# flow_reports.tcl  figures of the routed fscv_ctrl from its reports
# ==============================================================================
# Usage: tclsh tools/flow_reports.tcl ROUTE_LOG DRC_REPORT ANTENNA_LOG TIMING_SLOW TIMING_FAST

proc fail {message} {
    puts stderr "flow_reports: $message"
    exit 1
}

proc read_lines {path} {
    if {![file isfile $path]} { fail "missing $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [split $text \n]
}

# A plain decimal number only, because Tcl would also take Inf and NaN.
proc number {value path} {
    if {![regexp {^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $value]} {
        fail "no number in '$value' of $path"
    }
    return $value
}

proc count {value path} {
    if {![regexp {^[0-9]+$} $value]} { fail "no count in '$value' of $path" }
    return $value
}

# the one value of a pattern in a file
proc single {path pattern what} {
    set values {}
    foreach line [read_lines $path] {
        if {[regexp $pattern $line -> value]} { lappend values $value }
    }
    if {[llength $values] != 1} { fail "[llength $values] lines of $what in $path, expected one" }
    return [lindex $values 0]
}

if {$argc != 5} { fail "usage: flow_reports.tcl ROUTE_LOG DRC_REPORT ANTENNA_LOG TIMING_SLOW TIMING_FAST" }
lassign $argv route_log drc_report antenna_log timing_slow timing_fast

# detailed route
# The count of the last iteration holds only when routing went on to complete.
set route_count ""
set complete 0
foreach line [read_lines $route_log] {
    if {[regexp {^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$} $line -> value]} {
        set route_count [count $value $route_log]
        set complete 0
    }
    if {[string match {*DRT-0198*Complete detail routing*} $line]} { set complete 1 }
}
if {$route_count eq ""} { fail "no violation count in $route_log" }
if {!$complete} { fail "detailed routing did not complete in $route_log" }

# The DRC report must hold as many violations as the log counts.
set markers 0
foreach line [read_lines $drc_report] {
    if {[regexp {^\s*violation type:} $line]} { incr markers }
}
if {$markers != $route_count} { fail "$route_log counts $route_count violations, $drc_report holds $markers" }

# antennas
set antenna_count [count [single $antenna_log {^\[INFO ANT-0002\] Found (\S+) net violations\.$} "net violations"] $antenna_log]

# timing, one corner a log
foreach corner {slow fast} path [list $timing_slow $timing_fast] {
    foreach {check kind} {setup max hold min} {
        # OpenSTA prints INF where no path is constrained
        set slack($check,$corner) [number [single $path "^worst slack $kind (\\S+)\$" "worst $kind slack"] $path]
    }
}

puts "route_violations = $route_count"
puts "antenna_violations = $antenna_count"
puts "setup_slack_slow_ns = $slack(setup,slow)"
puts "hold_slack_slow_ns = $slack(hold,slow)"
puts "setup_slack_fast_ns = $slack(setup,fast)"
puts "hold_slack_fast_ns = $slack(hold,fast)"
