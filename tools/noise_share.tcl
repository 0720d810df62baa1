#!/usr/bin/env tclsh
# ==============================================================================
# noise_share.tcl  each block's share of the output noise at one frequency
# ==============================================================================
# Usage: tclsh tools/noise_share.tcl [RAW]
# RAW, by default noise_1k.raw in $SIGNOFF_DIR, is an ASCII raw file of one
# noise point with the per-device contributions (onoise.DEVICE). A device's
# total is the vector without a further suffix. Prints share_BLOCK_pct for
# each block of the channel and the input-referred density of each as
# BLOCK_fa (fA/rtHz), from inoise_spectrum. A kit resistor's body and head
# come as onoise_r.DEVICE.rbody and .rhead, each with _1overf and _thermal
# parts that are not counted again.

proc fail {message} {
    puts stderr "noise_share: $message"
    exit 1
}

proc read_raw {path} {
    if {![file readable $path]} { fail "no raw file $path" }
    set handle [open $path]
    set names {}
    set values {}
    set section header
    set count -1
    while {[gets $handle line] >= 0} {
        if {[regexp {^No\. Points:\s+(\d+)} $line -> points] && $points != 1} { close $handle; fail "$points points, expected one" }
        if {[regexp {^No\. Variables:\s+(\d+)} $line -> count]} continue
        if {[string match Variables:* $line]} { set section variables; continue }
        if {[string match Values:* $line]} { set section values; continue }
        switch $section {
            variables { lappend names [lindex $line 1] }
            values {
                foreach word $line {
                    if {[llength $values] == 0 && [llength $line] == 2} { set word [lindex $line 1] }
                    if {![string is double -strict $word]} { close $handle; fail "not a number: $word" }
                    lappend values $word
                    break
                }
            }
        }
    }
    close $handle
    if {$count < 0 || [llength $names] != $count || [llength $values] != $count} {
        fail "raw file $path holds [llength $names] names and [llength $values] values, header says $count"
    }
    return [list $names $values]
}

proc shares {names values} {
    set total 0.0
    set input ""
    array set block {}
    foreach name $names value $values {
        if {$name eq "inoise_spectrum"} { set input $value }
        if {![regexp {^onoise(?:\.[a-z]+|_r)\.xafe\.x([a-z]+)\.(.*)$} $name -> which rest]} continue
        if {[regexp {\.(1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)$} $rest]} continue
        if {[regexp {_(1overf|thermal)$} $rest]} continue
        if {![info exists block($which)]} { set block($which) 0.0 }
        set block($which) [expr {$block($which) + $value*$value}]
        set total [expr {$total + $value*$value}]
    }
    if {$input eq ""} { fail "no inoise_spectrum" }
    if {$total <= 0} { fail "no device contribution under xafe" }
    set result {}
    foreach which [lsort [array names block]] {
        set share [expr {$block($which)/$total}]
        lappend result $which [expr {100.0*$share}] [expr {1e15*$input*sqrt($share)}]
    }
    return $result
}

if {[info exists argv0] && [file tail $argv0] eq "noise_share.tcl"} {
    if {[llength $argv] == 1} {
        set path [lindex $argv 0]
    } elseif {[llength $argv] == 0 && [info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) noise_1k.raw]
    } else {
        fail "usage: noise_share.tcl \[RAW\]"
    }
    lassign [read_raw $path] names values
    foreach {which share density} [shares $names $values] {
        puts [format "share_%s_pct = %.4g" $which $share]
        puts [format "%s_fa = %.4g" $which $density]
    }
}
