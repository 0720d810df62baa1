#!/usr/bin/env tclsh
# ==============================================================================
# cmp_levels.tcl  comparator decisions of the cmp_channel bench, by level
# ==============================================================================
# Usage: tclsh tools/cmp_levels.tcl [TABLE]
# TABLE, by default cmp_levels.txt in $SIGNOFF_DIR, is the wrdata output of
# benches/cmp_channel.spice with the columns time, clk, read, inp_s and inn.
#
# The comparator evaluates at each falling edge of clk, and read is q taken by
# a flip-flop at the next rising edge. The input of an evaluation is inp_s - inn
# 2 ns before its falling edge, and its decision is read 20 ns after the rising
# edge. Inputs of 4.5 mV and more count as the 5 mV levels, smaller ones as the
# 2 mV levels.

source [file join [file dirname [file normalize [info script]]] decisions.tcl]

proc fail {message} {
    puts stderr "cmp_levels: $message"
    exit 1
}

set large   4.5e-3
set ahead   2e-9
set settle  20e-9

proc count_levels {path} {
    global large ahead settle
    lassign [read_columns $path {time clk read inp_s inn}] times clk read inp inn
    set top 0
    foreach value $clk { if {$value > $top} { set top $value } }
    if {$top <= 0} { fail "clk never rises" }
    set half  [expr {$top/2}]
    set falls [crossings $times $clk $half -1]
    set rises [crossings $times $clk $half 1]
    set tend  [lindex $times end]

    set evaluations 0
    set wrong_large 0
    set wrong_small 0
    set vth_min {}
    set vth_max {}
    set cursor_p 0
    set cursor_n 0
    set cursor_q 0
    set r 0
    foreach tf $falls {
        while {$r < [llength $rises] && [lindex $rises $r] <= $tf} { incr r }
        if {$r >= [llength $rises]} break
        set tq [expr {[lindex $rises $r] + $settle}]
        if {$tq > $tend} break
        set ts [expr {$tf - $ahead}]
        if {$ts < [lindex $times 0]} continue
        set vth   [sample $times $inn $ts cursor_n]
        set input [expr {[sample $times $inp $ts cursor_p] - $vth}]
        set high  [expr {[sample $times $read $tq cursor_q] > 0.5}]
        incr evaluations
        if {$vth_min eq "" || $vth < $vth_min} { set vth_min $vth }
        if {$vth_max eq "" || $vth > $vth_max} { set vth_max $vth }
        if {($input > 0) != $high} {
            if {abs($input) >= $large} { incr wrong_large } else { incr wrong_small }
        }
    }
    if {$evaluations == 0} { fail "no evaluation in $path" }

    say evaluations  $evaluations
    say wrong_5mv    $wrong_large
    say wrong_2mv    $wrong_small
    say vth_drift_mv [expr {1000*($vth_max - $vth_min)}]
}

if {[info exists argv0] && [file tail $argv0] eq "cmp_levels.tcl"} {
    if {[llength $argv] == 0 && [info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) cmp_levels.txt]
    } elseif {[llength $argv] == 1} {
        set path [lindex $argv 0]
    } else {
        fail "usage: cmp_levels.tcl \[TABLE\]"
    }
    count_levels $path
}
