#!/usr/bin/env tclsh
# ==============================================================================
# merge_fingers.tcl  parallel fingers of a flat extraction merged
# ==============================================================================
# Usage: tclsh tools/merge_fingers.tcl IN OUT
# IN is the flat netlist that `signoff extract` writes: one .subckt, kit
# devices as X lines with d g s b, a model and ad pd as ps w l, and wiring
# capacitors as C lines. Fingers with the same model, w, l, gate, bulk and the
# same pair of diffusion nets are one device with m and mult equal to their
# count, and the mean of their diffusion areas and perimeters. Capacitors
# between the same two nets are summed. Nets, ports and the capacitance total
# stay as extracted.

proc fail {message} {
    puts stderr "merge_fingers: $message"
    exit 1
}

set geometry {ad pd as ps w l}

proc parse_device {line} {
    global geometry
    set words [split [regsub -all {\s+} [string trim $line] " "] " "]
    if {[llength $words] != 12} { fail "device of [llength $words] words: $line" }
    lassign $words name drain gate source bulk model
    if {![string match sky130_fd_pr__* $model]} { fail "not a kit device: $line" }
    set values {}
    foreach word [lrange $words 6 end] {
        if {![regexp {^([a-z]+)=(\S+)$} $word -> key value]} { fail "not key=value: $word" }
        if {![string is double -strict $value] || $value < 0} { fail "bad value $word" }
        dict set values $key $value
    }
    foreach key $geometry {
        if {![dict exists $values $key]} { fail "no $key in $line" }
    }
    return [list $drain $gate $source $bulk $model $values]
}

proc merge {in out} {
    global geometry
    if {![file readable $in]} { fail "no netlist $in" }
    set handle [open $in]
    set lines [split [read $handle] \n]
    close $handle

    set header ""
    set devices [dict create]
    set order {}
    set caps [dict create]
    set cap_order {}
    set fingers 0
    set cap_lines 0
    set ends 0
    foreach line $lines {
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} continue
        switch -glob -- [string tolower [string index $trimmed 0]] {
            . {
                if {[string match -nocase .subckt* $trimmed]} {
                    if {$header ne ""} { fail "more than one .subckt" }
                    set header $trimmed
                } elseif {[string match -nocase .ends* $trimmed]} {
                    incr ends
                } else {
                    fail "unexpected line: $trimmed"
                }
            }
            x {
                if {$header eq "" || $ends} { fail "device outside the .subckt: $trimmed" }
                lassign [parse_device $trimmed] drain gate source bulk model values
                # diffusion nets in a fixed order, so swapped fingers meet
                set swapped [expr {[string compare $drain $source] > 0}]
                if {$swapped} {
                    lassign [list $source $drain] drain source
                    lassign [list [dict get $values as] [dict get $values ad]] ad as
                    lassign [list [dict get $values ps] [dict get $values pd]] pd ps
                    dict set values ad $ad
                    dict set values as $as
                    dict set values pd $pd
                    dict set values ps $ps
                }
                set key [list $model [dict get $values w] [dict get $values l] $gate $bulk $drain $source]
                if {![dict exists $devices $key]} {
                    lappend order $key
                    dict set devices $key [dict create count 0 ad 0 pd 0 as 0 ps 0]
                }
                set entry [dict get $devices $key]
                dict incr entry count
                foreach k {ad pd as ps} {
                    dict set entry $k [expr {[dict get $entry $k] + [dict get $values $k]}]
                }
                dict set devices $key $entry
                incr fingers
            }
            c {
                if {$header eq "" || $ends} { fail "capacitor outside the .subckt: $trimmed" }
                set words [regsub -all {\s+} $trimmed " "]
                if {[llength $words] != 4} { fail "capacitor of [llength $words] words: $trimmed" }
                lassign $words name a b value
                if {![string is double -strict $value] || $value < 0} { fail "bad capacitance: $trimmed" }
                set pair [lsort [list $a $b]]
                if {![dict exists $caps $pair]} { lappend cap_order $pair; dict set caps $pair 0.0 }
                dict set caps $pair [expr {[dict get $caps $pair] + $value}]
                incr cap_lines
            }
            default { fail "unexpected line: $trimmed" }
        }
    }
    if {$header eq ""} { fail "no .subckt in $in" }
    if {$ends != 1} { fail "no single .ends in $in" }
    if {$fingers == 0} { fail "no device in $in" }

    set handle [open $out w]
    puts $handle "* [lindex $header 1], extracted by Magic, parallel fingers merged"
    puts $handle "* written by tools/merge_fingers.tcl from $in"
    puts $handle $header
    set n 0
    foreach key $order {
        lassign $key model w l gate bulk drain source
        set entry [dict get $devices $key]
        set count [dict get $entry count]
        set sizes {}
        foreach k {ad pd as ps} {
            lappend sizes "$k=[format %.6g [expr {double([dict get $entry $k])/$count}]]"
        }
        puts $handle "X$n $drain $gate $source $bulk $model [join $sizes { }] w=$w l=$l m=$count mult=$count"
        incr n
    }
    set total 0.0
    set k 0
    foreach pair $cap_order {
        set value [dict get $caps $pair]
        set total [expr {$total + $value}]
        puts $handle "C$k [lindex $pair 0] [lindex $pair 1] [format %.6g $value]"
        incr k
    }
    puts $handle ".ends [lindex $header 1]"
    close $handle

    puts "fingers = $fingers"
    puts "devices = $n"
    puts "capacitors_in = $cap_lines"
    puts "capacitors_out = $k"
    puts [format "capacitance_ff = %.6g" [expr {$total*1e15}]]
}

if {[info exists argv0] && [file tail $argv0] eq "merge_fingers.tcl"} {
    if {[llength $argv] != 2} { fail "usage: merge_fingers.tcl IN OUT" }
    merge {*}$argv
}
