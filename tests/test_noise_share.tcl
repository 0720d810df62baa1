#!/usr/bin/env tclsh
# ==============================================================================
# test_noise_share.tcl  known answers and bad inputs for tools/noise_share.tcl
# ==============================================================================
set root   [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root tools noise_share.tcl]
set work   [file join $root build tests noise_share]
file mkdir $work

source [file join [file dirname [info script]] testlib.tcl]

# raw file of one point: pairs of name and value
proc write_raw {name pairs {count ""}} {
    global work
    set path [file join $work $name.raw]
    set handle [open $path w]
    set names {}
    set values {}
    foreach {n v} $pairs { lappend names $n; lappend values $v }
    if {$count eq ""} { set count [llength $names] }
    puts $handle "Title: test\nPlotname: Noise Spectral Density Curves\nFlags: real"
    puts $handle "No. Variables: $count\nNo. Points: 1\nVariables:"
    set index 0
    foreach n $names { puts $handle "\t$index\t$n\tvoltage-density"; incr index }
    puts $handle "Values:"
    set first 1
    foreach v $values {
        if {$first} { puts $handle " 0\t$v"; set first 0 } else { puts $handle "\t$v" }
    }
    close $handle
    return $path
}

proc run_share {path} {
    global script
    return [run_tool $script $path]
}

# integrator 3, counter amplifier 4 (powers 9 and 16 of 25), with suffix vectors
# that must not be counted twice
set pairs {
    frequency 1000
    inoise_spectrum 1e-12
    onoise.m.xafe.xint.xm_a.msky130_fd_pr__nfet_01v8 3e-6
    onoise.m.xafe.xint.xm_a.msky130_fd_pr__nfet_01v8.1overf 2.9e-6
    onoise.m.xafe.xca.xm_b.msky130_fd_pr__pfet_g5v0d10v5 4e-6
    onoise.m.xafe.xca.xm_b.msky130_fd_pr__pfet_g5v0d10v5.id 1e-6
}
lassign [run_share [write_raw known $pairs]] status output
check "int share 36 %"       {$status == 0 && abs([figure $output share_int_pct] - 36) < 1e-6}
check "ca share 64 %"        {abs([figure $output share_ca_pct] - 64) < 1e-6}
check "int density 600 fA"   {abs([figure $output int_fa] - 600) < 1e-6}
check "ca density 800 fA"    {abs([figure $output ca_fa] - 800) < 1e-6}

# the same with the two blocks exchanged
set swapped {
    frequency 1000
    inoise_spectrum 1e-12
    onoise.m.xafe.xint.xm_a.msky130_fd_pr__nfet_01v8 4e-6
    onoise.m.xafe.xca.xm_b.msky130_fd_pr__pfet_g5v0d10v5 3e-6
}
lassign [run_share [write_raw swapped $swapped]] status output
check "exchanged shares"     {$status == 0 && abs([figure $output share_int_pct] - 64) < 1e-6 && abs([figure $output share_ca_pct] - 36) < 1e-6}

# a kit resistor's body and head count (bias 1 and 2 against integrator 2,
# powers 5 of 9 and 4 of 9), their _1overf and _thermal parts do not
set resistor {
    frequency 1000
    inoise_spectrum 3e-12
    onoise.m.xafe.xint.xm_a.msky130_fd_pr__nfet_01v8 2e-6
    onoise_r.xafe.xbias.xr_ref.rbody 2e-6
    onoise_r.xafe.xbias.xr_ref.rbody_1overf 1.5e-6
    onoise_r.xafe.xbias.xr_ref.rbody_thermal 1.3e-6
    onoise_r.xafe.xbias.xr_ref.rhead 1e-6
    onoise_r.xafe.xbias.xr_ref.rhead_thermal 1e-6
}
lassign [run_share [write_raw resistor $resistor]] status output
check "resistor share 5/9"   {$status == 0 && abs([figure $output share_bias_pct] - 500.0/9) < 0.01}
check "resistor density"     {abs([figure $output bias_fa] - 3000*sqrt(5.0/9)) < 1}

# bad inputs
lassign [run_share [file join $work missing.raw]] status output
check "missing file fails"   {$status != 0}
lassign [run_share [write_raw noinput {frequency 1000 onoise.m.xafe.xint.xm_a.m 3e-6}]] status output
check "no input noise fails" {$status != 0}
lassign [run_share [write_raw garbled {frequency 1000 inoise_spectrum 1e-12x onoise.m.xafe.xint.xm_a.m 3e-6}]] status output
check "garbled value fails"  {$status != 0}
lassign [run_share [write_raw short $pairs 9]] status output
check "short file fails"     {$status != 0}
lassign [run_share [write_raw nodevice {frequency 1000 inoise_spectrum 1e-12}]] status output
check "no device fails"      {$status != 0}

report noise_share
