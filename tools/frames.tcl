#!/usr/bin/env tclsh
# ==============================================================================
# frames.tcl  frame codes and conversion figures of a channel run
# ==============================================================================
# Usage: tclsh tools/frames.tcl MODE [TABLE]
# MODE is dc, transfer, scan or ripple. TABLE, by default frames.txt in
# $SIGNOFF_DIR, is the wrdata output of the deck
# (wr_singlescale, wr_vecnames) with the columns time, vdd_s, hold, valid, ovr,
# d8..d0 and the constant parameter columns p_t0, p_nfr, p_lsb, p_fs, p_iin and
# p_ida.

proc fail {message} {
    puts stderr "frames: $message"
    exit 1
}

# ------------------------------------------------------------------ table
proc read_table {path} {
    if {![file readable $path]} { fail "no table $path" }
    set handle [open $path]
    set header [gets $handle]
    set names {}
    foreach name $header { lappend names [string tolower $name] }
    set rows {}
    while {[gets $handle line] >= 0} {
        if {[string trim $line] eq ""} continue
        if {[llength $line] != [llength $names]} { close $handle; fail "row of [llength $line] values, header has [llength $names]" }
        foreach value $line {
            if {![string is double -strict $value]} { close $handle; fail "not a number: $value" }
        }
        lappend rows $line
    }
    close $handle
    if {[llength $rows] < 2} { fail "table $path has no data" }
    return [list $names $rows]
}

proc has_column {table name} {
    return [expr {[lsearch -exact [lindex $table 0] $name] >= 0}]
}

proc column {table name} {
    set index [lsearch -exact [lindex $table 0] $name]
    if {$index < 0} { fail "no column $name" }
    return $index
}

proc first {table name} {
    return [lindex [lindex $table 1 0] [column $table $name]]
}

# value of a column at the first row at or after time t
proc value_at {table name t} {
    set index [column $table $name]
    set time  [column $table time]
    foreach row [lindex $table 1] {
        if {[lindex $row $time] >= $t} { return [lindex $row $index] }
    }
    fail "time $t is past the end of the run"
}

# value of a column at time t, linearly interpolated
proc sample_at {table name t} {
    set index [column $table $name]
    set time  [column $table time]
    set previous {}
    foreach row [lindex $table 1] {
        set tr [lindex $row $time]
        if {$tr >= $t} {
            if {$previous eq "" || $tr == [lindex $previous $time]} { return [lindex $row $index] }
            set ta [lindex $previous $time]
            set va [lindex $previous $index]
            return [expr {$va + ([lindex $row $index] - $va)*($t - $ta)/($tr - $ta)}]
        }
        set previous $row
    }
    fail "time $t is past the end of the run"
}

# sign and magnitude word from the bridged output bits
proc word_at {table t} {
    set vdd [first $table vdd_s]
    set magnitude 0
    for {set bit 7} {$bit >= 0} {incr bit -1} {
        set level [expr {[value_at $table d$bit $t] > $vdd/2 ? 1 : 0}]
        set magnitude [expr {2*$magnitude + $level}]
    }
    set sign [expr {[value_at $table d8 $t] > $vdd/2 ? 1 : -1}]
    return [expr {$sign*$magnitude}]
}

proc level_at {table name t} {
    return [expr {[value_at $table $name $t] > [first $table vdd_s]/2 ? 1 : 0}]
}

# ------------------------------------------------------------------ frames
set tclk 390.625e-9

proc frame_time {table k} {
    global tclk
    return [expr {[first $table p_t0] + $k*[first $table p_nfr]*$tclk + $tclk/2}]
}

# hold must fall LATE cycles of fscv_ctrl (24 in either range) after the
# start of the first frame, p_t0
proc check_release {table} {
    global tclk
    set late_cycles 24
    set t0   [first $table p_t0]
    set hold [column $table hold]
    set time [column $table time]
    set vdd  [first $table vdd_s]
    foreach row [lindex $table 1] {
        set t [lindex $row $time]
        if {$t > $t0 && [lindex $row $hold] < $vdd/2} {
            set cycles [expr {($t - $t0)/$tclk}]
            if {abs($cycles - $late_cycles) > 0.5} { fail "hold released after $cycles cycles, not $late_cycles" }
            return
        }
    }
    fail "hold never released"
}

# charge state at the end of frame k in LSB, read 1 ns before the boundary
# against the end of the first frame
proc residue {table k} {
    global tclk
    set nfr  [first $table p_nfr]
    set t1   [expr {[first $table p_t0] + $nfr*$tclk - 1e-9}]
    set tb   [expr {[first $table p_t0] + $k*$nfr*$tclk - 1e-9}]
    set q    [expr {[first $table p_lsb]*$nfr*$tclk}]
    set cint [first $table p_cint]
    set cx   [first $table p_cx]
    set cdl  [first $table p_cdl]
    if {$q <= 0 || $cint <= 0 || $cx < 0 || $cdl < 0} { fail "capacitances or LSB out of range" }
    set held   [expr {$cint*([sample_at $table inp $tb] - [sample_at $table vth $t1])}]
    set parked [expr {($cint + $cx)*([sample_at $table we $tb] - [sample_at $table we $t1])
                      + $cdl*([sample_at $table xdl $tb] - [sample_at $table xdl $t1])}]
    return [expr {($held - $parked)/$q}]
}

# corrected codes of frames 2 to count, after printing each frame's state
proc corrected {table codes} {
    set states {}
    set result {}
    set k 0
    foreach code $codes {
        incr k
        set state [residue $table $k]
        say res_f$k $state
        if {$k > 1} {
            set value [expr {$code - ($state - [lindex $states end])}]
            say corr_f$k $value
            lappend result $value
        }
        lappend states $state
    }
    return $result
}

proc codes {table count} {
    set result {}
    for {set k 1} {$k <= $count} {incr k} { lappend result [word_at $table [frame_time $table $k]] }
    return $result
}

proc ovr_seen {table count} {
    set index [column $table ovr]
    set time  [column $table time]
    set t0    [first $table p_t0]
    set tend  [frame_time $table $count]
    set vdd   [first $table vdd_s]
    foreach row [lindex $table 1] {
        set t [lindex $row $time]
        if {$t > $t0 && $t <= $tend && [lindex $row $index] > $vdd/2} { return 1 }
    }
    return 0
}

proc say {name value} { puts [format "%s = %.6g" $name $value] }

# ------------------------------------------------------------------ figures
proc figures {mode table} {
    check_release $table
    set lsb [first $table p_lsb]
    set fs  [first $table p_fs]
    switch -- $mode {
        dc {
            set count [expr {[has_column $table p_nfm] ? int([first $table p_nfm]) : 2}]
            if {$count != 2 && $count != 3} { fail "p_nfm is $count, expected 2 or 3" }
            set codes [codes $table $count]
            lassign $codes code_f1 code_f2 code_f3
            set ideal [expr {[first $table p_iin]/$lsb}]
            say code_f1 $code_f1
            say code_f2 $code_f2
            if {$count == 3} {
                say code_f3 $code_f3
                say release_err_lsb [expr {abs($code_f2 - $code_f3)}]
            }
            lassign [corrected $table $codes] corr_f2 corr_f3
            say abs_err_corr_lsb [expr {abs($corr_f2 - $ideal)}]
            if {$count == 3} { say release_err_corr_lsb [expr {abs($corr_f2 - $corr_f3)}] }
            say valid_first  [level_at $table valid [frame_time $table 1]]
            say valid_second [level_at $table valid [frame_time $table 2]]
            say ovr_seen [ovr_seen $table $count]
            say abs_err_lsb  [expr {abs($code_f2 - $ideal)}]
            say gain_err_pct [expr {100.0*($code_f2/$ideal - 1)}]
        }
        transfer {
            lassign [codes $table 2] code_f1 code_f2
            set ideal [expr {[first $table p_iin]/$lsb}]
            say code_f1 $code_f1
            say code_f2 $code_f2
            say ovr_seen [ovr_seen $table 2]
            say abs_err_lsb [expr {abs($code_f2 - $ideal)}]
            say abs_err_pct_fs [expr {100.0*abs($code_f2 - $ideal)*$lsb/$fs}]
            set corr_f2 [corrected $table [list $code_f1 $code_f2]]
            say abs_err_corr_lsb [expr {abs($corr_f2 - $ideal)}]
            say abs_err_corr_pct_fs [expr {100.0*abs($corr_f2 - $ideal)*$lsb/$fs}]
        }
        scan {
            lassign [codes $table 3] code_f1 code_f2 code_f3
            say code_f1 $code_f1
            say code_f2 $code_f2
            say code_f3 $code_f3
            if {[ovr_seen $table 3]} { fail "ovr in a frame of the scan" }
            set expected [expr {-[first $table p_ida]/$lsb}]
            set error [expr {abs(($code_f3 - $code_f2) - $expected)}]
            say da_code [expr {$code_f3 - $code_f2}]
            say da_applied_na [expr {1e9*[first $table p_ida]}]
            say da_read_na    [expr {-1e9*($code_f3 - $code_f2)*$lsb}]
            say da_err_lsb $error
            say da_err_pct_fs [expr {100.0*$error*$lsb/$fs}]
            lassign [corrected $table [list $code_f1 $code_f2 $code_f3]] corr_f2 corr_f3
            say da_code_corr [expr {$corr_f3 - $corr_f2}]
            say da_err_corr_lsb [expr {abs(($corr_f3 - $corr_f2) - $expected)}]
        }
        ripple {
            lassign [codes $table 3] code_f1 code_f2 code_f3
            say code_f1 $code_f1
            say code_f2 $code_f2
            say code_f3 $code_f3
            if {[ovr_seen $table 3]} { fail "ovr in a frame of the ripple run" }
            say shift_lsb [expr {abs($code_f3 - $code_f2)}]
            lassign [corrected $table [list $code_f1 $code_f2 $code_f3]] corr_f2 corr_f3
            say shift_corr_lsb [expr {abs($corr_f3 - $corr_f2)}]
        }
        default { fail "unknown mode $mode" }
    }
}

if {[info exists argv0] && [file tail $argv0] eq "frames.tcl"} {
    if {[llength $argv] == 1 && [info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) frames.txt]
    } elseif {[llength $argv] == 2} {
        set path [lindex $argv 1]
    } else {
        fail "usage: frames.tcl MODE \[TABLE\]"
    }
    set mode [lindex $argv 0]
    figures $mode [read_table $path]
}
