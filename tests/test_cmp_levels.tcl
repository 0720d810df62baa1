#!/usr/bin/env tclsh
# ==============================================================================
# test_cmp_levels.tcl  known answers and bad inputs for tools/cmp_levels.tcl
# ==============================================================================
set root   [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root tools cmp_levels.tcl]
set work   [file join $root build tests cmp_levels]
file mkdir $work

set tclk 390.625e-9
source [file join [file dirname [info script]] testlib.tcl]

# ------------------------------------------------------------------ tables
# One cycle per input (volts about inn): clk rises at k tclk and falls half a
# cycle later, and read shows the decision of cycle k from the next rising
# edge on. answers gives the decisions (default: the sign of each input), inn
# the value of inn in each cycle (default 0.9 V).
proc write_table {name inputs args} {
    global work tclk
    array set opt {answers {} inn {} drop {} garble 0}
    array set opt $args
    set columns {time clk read inp_s inn}
    set keep {}
    foreach column $columns { if {[lsearch -exact $opt(drop) $column] < 0} { lappend keep $column } }
    set path [file join $work $name.txt]
    set handle [open $path w]
    puts $handle $keep
    set read 0
    set count [llength $inputs]
    for {set k 0} {$k <= $count} {incr k} {
        set input [expr {$k < $count ? [lindex $inputs $k] : 0}]
        set inn   [expr {[llength $opt(inn)] ? [lindex $opt(inn) [expr {min($k, $count - 1)}]] : 0.9}]
        set t     [expr {$k*$tclk}]
        set rows [list \
            [list [expr {$t + 1e-9}]         1.8 $read] \
            [list [expr {$t + $tclk/2 - 1e-9}] 1.8 $read] \
            [list [expr {$t + $tclk/2 + 1e-9}] 0   $read]]
        if {$k < $count} {
            set answer [expr {[llength $opt(answers)] ? [lindex $opt(answers) $k] : ($input > 0)}]
            set read $answer
        }
        lappend rows [list [expr {$t + $tclk - 1e-9}] 0 [lindex $rows end 2]]
        foreach row $rows {
            lassign $row time clk value
            set values [list $time $clk $value [expr {$inn + $input}] $inn]
            set line {}
            foreach column $columns value $values {
                if {[lsearch -exact $keep $column] >= 0} { lappend line $value }
            }
            if {$opt(garble) && $k == 2} { set line [lreplace $line 1 1 1.8x] }
            puts $handle $line
        }
    }
    close $handle
    return $path
}

# ------------------------------------------------------------------ answers
set levels {0.15 -0.005 0.09 -0.002 0.02 -0.15 0.005 -0.09 0.002 -0.02}

lassign [run_tool $script [write_table right $levels]] status output
check "all right"              {$status == 0 && [figure $output wrong_5mv] == 0 && [figure $output wrong_2mv] == 0}
check "every cycle evaluated"  {[figure $output evaluations] == 10}

# one wrong at 5 mV, then one wrong at 2 mV, each in both orders
lassign [run_tool $script [write_table wrong5 $levels answers {1 1 1 0 1 0 1 0 1 0}]] status output
check "wrong at 5 mV"          {[figure $output wrong_5mv] == 1 && [figure $output wrong_2mv] == 0}
lassign [run_tool $script [write_table wrong2 $levels answers {1 0 1 1 1 0 1 0 1 0}]] status output
check "wrong at 2 mV"          {[figure $output wrong_5mv] == 0 && [figure $output wrong_2mv] == 1}
lassign [run_tool $script [write_table wrong_late {0.002 0.005} answers {0 0}]] status output
check "small then large"       {[figure $output wrong_5mv] == 1 && [figure $output wrong_2mv] == 1}
lassign [run_tool $script [write_table wrong_early {0.005 0.002} answers {0 0}]] status output
check "large then small"       {[figure $output wrong_5mv] == 1 && [figure $output wrong_2mv] == 1}

# swapped sign: every decision inverted
lassign [run_tool $script [write_table swapped $levels answers {0 1 0 1 0 1 0 1 0 0}]] status output
check "swapped sign"           {[figure $output wrong_5mv] == 7 && [figure $output wrong_2mv] == 2}

# Vth drift of 1.2 mV, against 0.6 mV, so a factor of 2 shows
lassign [run_tool $script [write_table drift {0.1 -0.1 0.1} inn {0.9 0.9012 0.9006}]] status output
check "vth drift"              {abs([figure $output vth_drift_mv] - 1.2) < 1e-6}
lassign [run_tool $script [write_table drift_half {0.1 -0.1 0.1} inn {0.9 0.9006 0.9003}]] status output
check "vth drift half"         {abs([figure $output vth_drift_mv] - 0.6) < 1e-6}

# ------------------------------------------------------------------ bad inputs
lassign [run_tool $script [file join $work no_such_table.txt]] status output
check "missing table fails"    {$status != 0}
lassign [run_tool $script [write_table no_read $levels drop read]] status output
check "missing column fails"   {$status != 0 && [string match "*no column read*" $output]}
lassign [run_tool $script [write_table garbled $levels garble 1]] status output
check "garbled value fails"    {$status != 0}
lassign [run_tool $script [write_table one_cycle {}]] status output
check "no evaluation fails"    {$status != 0}

report cmp_levels
