#!/usr/bin/env tclsh
# ==============================================================================
# test_decisions.tcl  known answers and bad inputs for tools/decisions.tcl
# ==============================================================================
set root   [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root tools decisions.tcl]
set work   [file join $root build tests decisions]
file mkdir $work

set tclk 390.625e-9
source [file join [file dirname [info script]] testlib.tcl]

# ------------------------------------------------------------------ tables
# One cycle per input value: the falling edge at k tclk, the decision 10 ns
# later, the rising edge half a cycle on. answers gives the decision of each
# cycle (default: the sign of the input), flips the cycles whose cmp toggles
# 0.1 ns after the rising edge and returns at the next decision.
proc write_table {name inputs args} {
    global work tclk
    array set opt {answers {} flips {} vdd 1.8 t0 0 drop {} garble 0}
    array set opt $args
    set columns {time vdd_s p_t0 clk cmp inp vth}
    set keep {}
    foreach column $columns { if {[lsearch -exact $opt(drop) $column] < 0} { lappend keep $column } }
    set vth 0.9
    set path [file join $work $name.txt]
    set handle [open $path w]
    puts $handle $keep
    set q 0
    set rows {}
    set k 0
    foreach input $inputs {
        incr k
        set tf [expr {$k*$tclk}]
        set tr [expr {$tf + $tclk/2}]
        set answer [expr {[llength $opt(answers)] ? [lindex $opt(answers) $k-1] : ($input > 0)}]
        set inp [expr {$vth + $input}]
        lappend rows [list [expr {$tf - 2e-9}] $opt(vdd) $q $inp]
        lappend rows [list [expr {$tf + 1e-9}] 0 $q $inp]
        lappend rows [list [expr {$tf + 9e-9}] 0 $q $inp]
        set q $answer
        lappend rows [list [expr {$tf + 11e-9}] 0 $q $inp]
        lappend rows [list [expr {$tr - 2e-9}] 0 $q $inp]
        lappend rows [list [expr {$tr + 1e-9}] $opt(vdd) $q $inp]
        if {[lsearch -exact $opt(flips) $k] >= 0} {
            set q [expr {!$q}]
            lappend rows [list [expr {$tr + 1.2e-9}] $opt(vdd) $q $inp]
        }
    }
    set n 0
    foreach row $rows {
        lassign $row t clk level inp
        set values [list $t $opt(vdd) $opt(t0) $clk [expr {$level*$opt(vdd)}] $inp $vth]
        set line {}
        foreach column $columns value $values {
            if {[lsearch -exact $keep $column] >= 0} { lappend line $value }
        }
        if {$opt(garble) && [incr n] == 20} { set line [lreplace $line 4 4 0.9.1] }
        puts $handle $line
    }
    close $handle
    return $path
}

proc run_decisions {path} {
    global script
    return [run_tool $script $path]
}

set alternate {0.02 -0.02 0.02 -0.02 0.02 -0.02 0.02 -0.02 0.02 -0.02}

# ------------------------------------------------------------------ known answers
lassign [run_decisions [write_table right $alternate]] status output
check "all right"             {$status == 0 && [figure $output wrong_evaluations] == 0 && [figure $output cmp_flips] == 0}
check "every cycle counted"   {[figure $output evaluations] == 10}

lassign [run_decisions [write_table swapped $alternate answers {0 1 0 1 0 1 0 1 0 1}]] status output
check "swapped sign"          {$status == 0 && [figure $output wrong_evaluations] == 10}

lassign [run_decisions [write_table one_wrong $alternate answers {1 0 1 1 1 0 1 0 1 0}]] status output
check "one wrong evaluation"  {$status == 0 && [figure $output wrong_evaluations] == 1}

# 6 mV lies outside the 5 mV band and 4 mV inside, so only the first counts
lassign [run_decisions [write_table band {0.006 -0.004 0.02 -0.02} answers {0 1 1 0}]] status output
check "band of 5 mV"          {$status == 0 && [figure $output wrong_evaluations] == 1}
lassign [run_decisions [write_table band_swapped {-0.004 0.006 0.02 -0.02} answers {1 0 1 0}]] status output
check "band, other order"     {$status == 0 && [figure $output wrong_evaluations] == 1}

lassign [run_decisions [write_table flip $alternate flips {4}]] status output
check "flip at the read edge" {$status == 0 && [figure $output cmp_flips] == 1 && [figure $output wrong_evaluations] == 0}
lassign [run_decisions [write_table two_flips $alternate flips {2 7}]] status output
check "two flips"             {$status == 0 && [figure $output cmp_flips] == 2}

lassign [run_decisions [write_table late_start $alternate t0 [expr {5.2*$tclk}]]] status output
check "counts from t0"        {$status == 0 && [figure $output evaluations] == 5}

# ------------------------------------------------------------------ bad inputs
lassign [run_decisions [file join $work no_such_table.txt]] status output
check "missing table fails"   {$status != 0}
lassign [run_decisions [write_table no_vth $alternate drop vth]] status output
check "missing column fails"  {$status != 0}
lassign [run_decisions [write_table garbled $alternate garble 1]] status output
check "garbled value fails"   {$status != 0}
lassign [run_decisions [write_table after_end $alternate t0 1]] status output
check "no evaluation fails"   {$status != 0}

report decisions
