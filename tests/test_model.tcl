#!/usr/bin/env tclsh
# ==============================================================================
# test_model.tcl  known answers and bad inputs for model/fscv_model.sv
# ==============================================================================
set root   [file dirname [file dirname [file normalize [info script]]]]
set cases  [file join $root tests cases]
set work   [file join $root build tests model]
file mkdir $work
source [file join [file dirname [info script]] testlib.tcl]

# ------------------------------------------------------------------ build
set image [file join $work model.vvp]
if {[catch {exec iverilog -g2012 -s conversion_tb -o $image \
                [file join $root benches model conversion_tb.sv] \
                [file join $root model fscv_model.sv] [file join $root rtl fscv_ctrl.sv] 2>@1} message]} {
    puts "iverilog: $message"
    exit 1
}

proc run_model {params args} {
    global image
    set status [catch {exec vvp -n $image +model_params=$params {*}$args 2>@1} output]
    return [list $status $output]
}

# parameter file from the ideal case with names replaced or dropped
proc variant {name changes {drop {}}} {
    global cases work
    set handle [open [file join $cases model_ideal_params.txt]]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set path [file join $work $name.txt]
    set handle [open $path w]
    foreach line $lines {
        set key [lindex $line 0]
        if {$key in $drop} continue
        if {[dict exists $changes $key]} { set line "$key [dict get $changes $key]" }
        puts $handle $line
    }
    close $handle
    return $path
}

set ideal [file join $cases model_ideal_params.txt]

# ------------------------------------------------------------------ known answers
# Fine LSB 156.25 pA: +20 nA is +128 in the second and third frames. A swapped
# de-integration sign or a reference at twice its value moves it to -128 or 64.
lassign [run_model $ideal +residual=20e-9 +frames=3] status output
check "fine +20 nA runs"       {$status == 0}
check "fine +20 nA frame 2"    {abs([figure $output code_f2] - 128) <= 1}
check "fine +20 nA frame 3"    {abs([figure $output code_f3] - 128) <= 1}
check "first frame not valid"  {[figure $output valid_f1] == 0 && [figure $output valid_f2] == 1}
lassign [run_model $ideal +residual=-35e-9 +frames=3] status output
check "fine -35 nA frame 3"    {$status == 0 && abs([figure $output code_f3] + 224) <= 1}

# coarse LSB 1.367 nA: +100 nA is 73.1
lassign [run_model $ideal +residual=100e-9 +coarse=1 +frames=3] status output
check "coarse +100 nA frame 3" {$status == 0 && abs([figure $output code_f3] - 73.1) <= 1}

# both arrays on X against the ideal net background: the residual alone
set dac {+residual=20e-9 +background=880e-9 +win_ox=1 +win_red=1 +code_ox=21 +code_red=10 +frames=3}
lassign [run_model $ideal {*}$dac] status output
check "both arrays ideal"      {$status == 0 && abs([figure $output code_f3] - 128) <= 1}

# source bit 4 1 % high adds 12.8 nA (81.9 LSB), sink bit 3 1 % high takes
# 6.4 nA (41.0 LSB) away; a bit that is not in the code moves nothing
lassign [run_model [variant source_bit4 {src_bit4 1.2928e-6}] {*}$dac] status output
check "source bit 4 high"      {$status == 0 && abs([figure $output code_f3] - 209.9) <= 1.5}
lassign [run_model [variant sink_bit3 {snk_bit3 -6.464e-7}] {*}$dac] status output
check "sink bit 3 high"        {$status == 0 && abs([figure $output code_f3] - 87.0) <= 1.5}
lassign [run_model [variant source_bit3 {src_bit3 6.464e-7}] {*}$dac] status output
check "bit not in code"        {$status == 0 && abs([figure $output code_f3] - 128) <= 1}

# ------------------------------------------------------------------ bad inputs
lassign [run_model [file join $work none.txt] +residual=20e-9] status output
check "no parameter file fails"    {$status != 0}
lassign [run_model [variant missing {} {gm_x}] +residual=20e-9] status output
check "missing parameter fails"    {$status != 0}
lassign [run_model [variant garbled {c_int 2.0e-1x1}] +residual=20e-9] status output
check "garbled value fails"        {$status != 0}
lassign [run_model [variant empty_value {c_int {}}] +residual=20e-9] status output
check "empty value fails"          {$status != 0}
lassign [run_model [variant negative {gm_x -6.3e-4}] +residual=20e-9] status output
check "negative gm fails"          {$status != 0}
set path [variant unknown {}]
set handle [open $path a]
puts $handle "gm_y 1"
close $handle
lassign [run_model $path +residual=20e-9] status output
check "unknown parameter fails"    {$status != 0}

report test_model
