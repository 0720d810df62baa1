#!/usr/bin/env tclsh
# ==============================================================================
# test_model_bench.tcl  known answers and bad inputs for tools/model_bench.tcl
# ==============================================================================
set root   [file dirname [file dirname [file normalize [info script]]]]
set cases  [file join $root tests cases]
set work   [file join $root build tests model_bench]
file mkdir $work
source [file join [file dirname [info script]] testlib.tcl]

# ------------------------------------------------------------------ driver
# Each call runs in its own tclsh, because the tool exits on a failure.
set driver [file join $work driver.tcl]
set handle [open $driver w]
puts $handle [string map [list @ROOT@ $root] {
source @ROOT@/tools/model_bench.tcl
proc slurp {path} { set handle [open $path]; set text [read $handle]; close $handle; return $text }
set arguments [lassign $argv mode]
switch -- $mode {
    figures {
        lassign $arguments path names
        dict for {name value} [read_figures [slurp $path] $names] { puts "$name = $value" }
    }
    parameters {
        lassign $arguments blocks_path comparator_path out
        set blocks [read_figures [slurp $blocks_path] {
            i_idle v_th c_int c_x vdd_v gm_x
            src_code0 src_code1 src_code2 src_code4 src_code8 src_code16
            snk_code0 snk_code1 snk_code2 snk_code4 snk_code8 snk_code16
            ref_src_fine_on ref_snk_fine_on ref_src_coarse_on ref_snk_coarse_on}]
        set comparator [read_figures [slurp $comparator_path] {offset_mv hyst_mv}]
        write_parameters $out [model_parameters $blocks $comparator]
        puts [slurp $out]
    }
    compare {
        lassign $arguments model transistor frames
        puts "code_diff_lsb = [code_difference $model $transistor $frames]"
    }
    corrected {
        lassign $arguments model transistor frames
        puts "code_diff_corr_lsb = [corrected_difference $model $transistor $frames]"
    }
}
}]
close $handle

proc write_text {name text} {
    global work
    set path [file join $work $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc param {output name} {
    foreach line [split $output \n] {
        if {[lindex $line 0] eq $name} { return [lindex $line 1] }
    }
    return ""
}

# ------------------------------------------------------------------ figures
set log [write_text figures.log "a = 1.5\nb = -2E-09\n  c = 3\n"]
lassign [run_tool $driver figures $log {a b c}] status output
check "figures read"            {$status == 0 && [figure $output a] == 1.5 && [figure $output b] == -2e-9 && [figure $output c] == 3}
lassign [run_tool $driver figures $log {a d}] status output
check "missing figure fails"    {$status != 0}
set log [write_text twice.log "a = 1.5\na = 1.6\n"]
lassign [run_tool $driver figures $log {a}] status output
check "figure twice fails"      {$status != 0}
set log [write_text garbled.log "a = 1.5.1\n"]
lassign [run_tool $driver figures $log {a}] status output
check "garbled figure fails"    {$status != 0}

# ------------------------------------------------------------------ parameters
# Every bit and reference of the case differs, so a swapped bit, array or
# sign shows, and the comparator's millivolts must come out in volts.
set out [file join $work params.txt]
lassign [run_tool $driver parameters [file join $cases model_blocks.log] [file join $cases model_comparator.log] $out] status output
check "parameters written"      {$status == 0}
foreach {name expected} {
    src_zero 1.0e-11  src_bit0 8.1e-8  src_bit1 1.59e-7  src_bit2 3.22e-7  src_bit3 6.38e-7  src_bit4 1.284e-6
    snk_zero -1.2e-11 snk_bit0 -7.9e-8 snk_bit1 -1.61e-7 snk_bit2 -3.18e-7 snk_bit3 -6.42e-7 snk_bit4 -1.276e-6
    ref_src_fine 8.1e-8 ref_snk_fine -7.9e-8 ref_src_coarse 3.52e-7 ref_snk_coarse -3.48e-7
    cmp_offset -5e-5 cmp_hysteresis 3.504e-4 gm_x 6.31626e-4 out_max 1.6 i_idle 2e-12
} {
    set value [param $output $name]
    check "parameter $name" "abs(($value) - ($expected)) <= 1e-6*abs($expected)"
}

# a sink bit at twice its weight is refused
set text [string map {"snk_code4 = -3.18010E-07" "snk_code4 = -6.40010E-07"} [read [open [file join $cases model_blocks.log]]]]
set blocks [write_text blocks_doubled.log $text]
lassign [run_tool $driver parameters $blocks [file join $cases model_comparator.log] $out] status output
check "doubled bit fails"       {$status != 0}
lassign [run_tool $driver parameters [file join $work none.log] [file join $cases model_comparator.log] $out] status output
check "missing block log fails" {$status != 0}

# ------------------------------------------------------------------ comparison
# The worst frame is frame 2 in one pair and frame 3 in the other, and frame 1
# (discarded) differs most of all.
set model      {code_f1 87 valid_f1 0 code_f2 115 valid_f2 1 code_f3 116 valid_f3 1}
set transistor {code_f1 60 valid_f1 0 code_f2 117 valid_f2 1 code_f3 113 valid_f3 1}
lassign [run_tool $driver compare $model $transistor 3] status output
check "worst frame 3"           {$status == 0 && [figure $output code_diff_lsb] == 3}
lassign [run_tool $driver compare $transistor $model 3] status output
check "worst frame 3 swapped"   {$status == 0 && [figure $output code_diff_lsb] == 3}
set model      {code_f1 87 valid_f1 0 code_f2 -111 valid_f2 1 code_f3 116 valid_f3 1}
set transistor {code_f1 60 valid_f1 0 code_f2 -113 valid_f2 1 code_f3 115 valid_f3 1}
lassign [run_tool $driver compare $model $transistor 3] status output
check "worst frame 2"           {$status == 0 && [figure $output code_diff_lsb] == 2}
lassign [run_tool $driver compare $transistor $model 3] status output
check "worst frame 2 swapped"   {$status == 0 && [figure $output code_diff_lsb] == 2}
lassign [run_tool $driver compare $model {code_f1 60 valid_f1 0 code_f2 -113 valid_f2 0 code_f3 115 valid_f3 1} 3] status output
check "invalid frame fails"     {$status != 0}
lassign [run_tool $driver compare $model {code_f1 60 valid_f1 0 code_f2 -113 valid_f2 1} 3] status output
check "missing frame fails"     {$status != 0}
lassign [run_tool $driver compare $model {code_f1 60 valid_f1 0 code_f2 x valid_f2 1 code_f3 115 valid_f3 1} 3] status output
check "garbled code fails"      {$status != 0}
lassign [run_tool $driver compare $model $model 1] status output
check "no valid frame fails"    {$status != 0}

# Corrected codes: code less the change of the charge state. Model 115 + 0.6
# = 115.6 and 116 - 0.3 = 115.7, transistor 117 - 1.3 = 115.7 and
# 115 + 0.5 = 115.5, so 0.1 in frame 2 and 0.2 in frame 3; the codes alone
# differ by 2.
set model      {code_f1 87 res_f1 0.7 code_f2 115 res_f2 0.1 code_f3 116 res_f3 0.4}
set transistor {code_f1 85 res_f1 -0.1 code_f2 117 res_f2 1.2 code_f3 115 res_f3 0.7}
lassign [run_tool $driver corrected $model $transistor 3] status output
check "corrected worst frame 3" {$status == 0 && abs([figure $output code_diff_corr_lsb] - 0.2) < 1e-9}
lassign [run_tool $driver corrected $transistor $model 3] status output
check "corrected swapped"       {$status == 0 && abs([figure $output code_diff_corr_lsb] - 0.2) < 1e-9}
check "corrected values"        {abs([figure $output corr_model_f2] - 115.7) < 1e-9 && abs([figure $output corr_transistor_f2] - 115.6) < 1e-9}
set transistor {code_f1 85 res_f1 -0.1 code_f2 117 res_f2 -1.2 code_f3 115 res_f3 0.7}
lassign [run_tool $driver corrected $model $transistor 3] status output
check "corrected sign of state" {$status == 0 && abs([figure $output code_diff_corr_lsb] - 2.6) < 1e-9}
lassign [run_tool $driver corrected $model {code_f1 85 code_f2 117 res_f2 1.2 code_f3 115 res_f3 0.7} 3] status output
check "missing state fails"     {$status != 0}

report test_model_bench
