#!/usr/bin/env tclsh
# ==============================================================================
# decisions.tcl  comparator decisions of a channel run, checked
# ==============================================================================
# Usage: tclsh tools/decisions.tcl [TABLE]
# TABLE, by default decisions.txt in $SIGNOFF_DIR, is the wrdata output of the
# deck (wr_singlescale, wr_vecnames) with the columns time, vdd_s, p_t0, clk,
# cmp, inp and vth, saved at every time step. inp is the comparator's input
# (Cint's plate in the channel).
#
# The comparator evaluates while clk is low and fscv_ctrl reads cmp at the
# rising edge. An evaluation is wrong when cmp, 5 ns before that edge, disagrees
# with inp - vth taken 1 ns before the falling edge by more than the band. A
# flip is any change of cmp outside the clock-low half, where none can be
# physical.

set band    5e-3
set before  1e-9
set read    5e-9

proc fail {message} {
    puts stderr "decisions: $message"
    exit 1
}

# ------------------------------------------------------------------ table
proc read_columns {path wanted} {
    if {![file readable $path]} { fail "no table $path" }
    set handle [open $path]
    set names {}
    foreach name [gets $handle] { lappend names [string tolower $name] }
    set index {}
    foreach name $wanted {
        set found [lsearch -exact $names $name]
        if {$found < 0} { close $handle; fail "no column $name" }
        lappend index $found
    }
    set columns [lrepeat [llength $wanted] {}]
    set count 0
    while {[gets $handle line] >= 0} {
        if {[string trim $line] eq ""} continue
        if {[llength $line] != [llength $names]} { close $handle; fail "row of [llength $line] values, header has [llength $names]" }
        foreach value $line {
            if {![string is double -strict $value]} { close $handle; fail "not a number: $value" }
        }
        set k 0
        foreach i $index {
            lset columns $k end+1 [lindex $line $i]
            incr k
        }
        incr count
    }
    close $handle
    if {$count < 2} { fail "table $path has no data" }
    return $columns
}

# times at which a sampled signal crosses level upwards (dir 1) or downwards
# (dir -1), linearly interpolated
proc crossings {times values level dir} {
    set result {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        set below0 [expr {$v0 < $level}]
        set below  [expr {$v < $level}]
        if {$below0 != $below && ($dir == 0 || ($dir > 0) == $below0)} {
            lappend result [expr {$t0 + ($level - $v0)*($t - $t0)/($v - $v0)}]
        }
        set t0 $t
        set v0 $v
    }
    return $result
}

# value at time t, linearly interpolated; the cursor makes increasing times cheap
proc sample {times values t cursorName} {
    upvar 1 $cursorName cursor
    set last [expr {[llength $times] - 1}]
    while {$cursor < $last - 1 && [lindex $times $cursor+1] <= $t} { incr cursor }
    set ta [lindex $times $cursor]
    set tb [lindex $times $cursor+1]
    set va [lindex $values $cursor]
    set vb [lindex $values $cursor+1]
    if {$tb <= $ta} { return $vb }
    return [expr {$va + ($vb - $va)*($t - $ta)/($tb - $ta)}]
}

proc say {name value} { puts [format "%s = %.6g" $name $value] }

# ------------------------------------------------------------------ counts
proc count_decisions {path} {
    global band before read
    lassign [read_columns $path {time vdd_s p_t0 clk cmp inp vth}] times vdd t0 clk cmp inp vth
    set half [expr {[lindex $vdd 0]/2}]
    set start [lindex $t0 0]
    set falls  [crossings $times $clk $half -1]
    set rises  [crossings $times $clk $half 1]
    set events [crossings $times $cmp $half 0]

    # each evaluation from the first falling edge after t0 to its read edge
    set evaluations 0
    set wrong 0
    set windows {}
    set cursor_in 0
    set cursor_q  0
    set cursor_r  0
    foreach tf $falls {
        if {$tf < $start} continue
        set tr {}
        foreach candidate [lrange $rises $cursor_r end] {
            if {$candidate > $tf} { set tr $candidate; break }
            incr cursor_r
        }
        if {$tr eq ""} break
        lappend windows $tf $tr
        set cursor_vth $cursor_in
        set input [expr {[sample $times $inp [expr {$tf - $before}] cursor_in] - [sample $times $vth [expr {$tf - $before}] cursor_vth]}]
        set decision [expr {[sample $times $cmp [expr {$tr - $read}] cursor_q] > $half}]
        incr evaluations
        if {abs($input) > $band && ($input > 0) != $decision} { incr wrong }
    }
    if {$evaluations == 0} { fail "no evaluation after t0" }

    # changes of cmp after t0 that fall outside every clock-low half
    set flips 0
    set w 0
    foreach te $events {
        if {$te < [lindex $windows 0]} continue
        while {$w < [llength $windows] - 2 && [lindex $windows $w+1] < $te} { incr w 2 }
        set tf [lindex $windows $w]
        set tr [lindex $windows $w+1]
        if {$te < $tf || $te > $tr - $read} {
            if {$te <= [lindex $windows end]} { incr flips }
        }
    }

    say evaluations $evaluations
    say wrong_evaluations $wrong
    say cmp_flips $flips
}

if {[info exists argv0] && [file tail $argv0] eq "decisions.tcl"} {
    if {[llength $argv] == 0 && [info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) decisions.txt]
    } elseif {[llength $argv] == 1} {
        set path [lindex $argv 0]
    } else {
        fail "usage: decisions.tcl \[TABLE\]"
    }
    count_decisions $path
}
