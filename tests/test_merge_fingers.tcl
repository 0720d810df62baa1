#!/usr/bin/env tclsh
# ==============================================================================
# test_merge_fingers.tcl  known answers and bad inputs for tools/merge_fingers.tcl
# ==============================================================================
set root   [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root tools merge_fingers.tcl]
set work   [file join $root build tests merge_fingers]
set cases  [file join $root tests cases]
file mkdir $work

source [file join [file dirname [info script]] testlib.tcl]

proc merged {in} {
    global script work
    set out [file join $work [file rootname [file tail $in]].merged.spice]
    file delete $out
    lassign [run_tool $script $in $out] status output
    set text ""
    if {[file exists $out]} {
        set handle [open $out]
        set text [read $handle]
        close $handle
    }
    return [list $status $output $text]
}

proc device_line {text gate drain source w} {
    foreach line [split $text \n] {
        if {[regexp "^X\\d+ $drain $gate $source vss sky130_fd_pr__nfet_01v8 .* w=$w l=4 " $line]} { return $line }
    }
    return ""
}

proc value {line key} {
    if {[regexp "(?:^| )$key=(\\S+)" $line -> v]} { return $v }
    return ""
}

proc write_case {name text} {
    global work
    set path [file join $work $name.spice]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# three diode fingers, one of them with drain and source exchanged
lassign [merged [file join $cases merge_fingers_flat.spice]] status output text
set diode [device_line $text in in vss 1]
check "exits 0"                 {$status == 0}
check "six fingers read"        {[figure $output fingers] == 6}
check "three devices"           {[figure $output devices] == 3}
check "diode m 3 mult 3"        {[value $diode m] == 3 && [value $diode mult] == 3}
check "diode ad is the mean"    {abs([value $diode ad] - 1.7/3) < 1e-5 && abs([value $diode pd] - 7.0/3) < 1e-5}
check "diode as is the mean"    {abs([value $diode as] - 0.3) < 1e-9 && abs([value $diode ps] - 1) < 1e-9}

# the two output fingers of W=1 merge in either orientation, the W=2 one stays
set copy [device_line $text in out vss 1]
if {$copy eq ""} { set copy [device_line $text in vss out 1] }
set wide [device_line $text in out vss 2]
check "output m 2"              {[value $copy m] == 2 && [value $copy mult] == 2}
check "wide finger alone"       {[value $wide m] == 1}
check "output ad and as"        {abs([value $copy ad] + [value $copy as] - 0.9) < 1e-9}

# capacitors between the same nets summed in either order
check "two capacitors"          {[figure $output capacitors_out] == 2}
check "total 3.5 fF"            {abs([figure $output capacitance_ff] - 3.5) < 1e-9}
check "in to vss 3 fF"          {[regexp {C\d+ in vss 3e-15} $text]}
check "ports kept"              {[regexp {\.subckt mirror in out vdd vss} $text]}

# bad inputs
lassign [merged [file join $work missing.spice]] status output text
check "missing file fails"      {$status != 0}
lassign [merged [write_case garbled ".subckt a x y\nX0 x y 0 0 sky130_fd_pr__nfet_01v8 ad=0.1x pd=1 as=0.1 ps=1 w=1 l=1\n.ends a\n"]] status output text
check "garbled value fails"     {$status != 0}
lassign [merged [write_case nolength ".subckt a x y\nX0 x y 0 0 sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 m=1\n.ends a\n"]] status output text
check "missing l fails"         {$status != 0}
lassign [merged [write_case noends ".subckt a x y\nX0 x y 0 0 sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=1\n"]] status output text
check "missing .ends fails"     {$status != 0}
lassign [merged [write_case other ".subckt a x y\nR0 x y 1k\n.ends a\n"]] status output text
check "unknown element fails"   {$status != 0}

report merge_fingers
