#!/usr/bin/env tclsh
# ==============================================================================
# check_mult.tcl  every kit device with m carries the same mult
# ==============================================================================
# The kit scales a device's mismatch by its area times mult, so a device with
# m and no mult draws the mismatch of one finger.
if {[llength $argv] == 0} { puts stderr "usage: check_mult.tcl FILE ..."; exit 2 }

set devices 0
set faults  0
foreach path $argv {
    if {[catch {open $path r} handle]} { puts stderr "cannot read $path"; exit 2 }
    set text [read $handle]
    close $handle

    # join continuation lines
    regsub -all {\n\+} $text { } text
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*x\S*\s.*\ssky130_fd_pr__\S+} $line]} { continue }
        incr devices
        set m    [expr {[regexp -nocase {\sm\s*=\s*(\S+)}    $line -> mv] ? $mv : ""}]
        set mult [expr {[regexp -nocase {\smult\s*=\s*(\S+)} $line -> uv] ? $uv : ""}]
        if {$m ne "" && $m ne $mult} {
            incr faults
            puts "[file tail $path]: [lindex $line 0] has m=$m and mult=[expr {$mult eq {} ? {none} : $mult}]"
        }
    }
}
if {$devices == 0} { puts stderr "no kit device found"; exit 2 }
puts "kit_devices = $devices"
puts "mult_faults = $faults"
exit [expr {$faults > 0}]
