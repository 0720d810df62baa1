#!/usr/bin/env tclsh
# ==============================================================================
# test_reset.tcl  known answers and bad inputs for tools/reset_test.sh
# ==============================================================================
set root   [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root tools reset_test.sh]
set work   [file join $root build tests reset]
set cases  [file join $root tests cases]
file mkdir $work

source [file join [file dirname [info script]] testlib.tcl]

# each case in its own folder, as signoff gives each run
proc reset_test {name args} {
    global script work
    set ::env(SIGNOFF_DIR) [file join $work $name]
    set status [catch {exec bash $script {*}$args 2>@1} output]
    return [list $status $output]
}

# ------------------------------------------------------------------ known answers
# 26 output bits, two copies of the design, three samples
lassign [reset_test clean] status output
check "clean design"           {$status == 0 && [figure $output unknown_outputs] == 0}
check "every bit read"         {[figure $output outputs_checked] == 156}

# dout[3] unreset and ovr floating at all six samples, valid following an
# unknown cmp at one
lassign [reset_test stand_in [file join $cases ctrl_unknown_outputs.sv]] status output
check "stand-in counted"       {$status == 0 && [figure $output unknown_outputs] == 13}
check "stand-in every bit"     {[figure $output outputs_checked] == 156}
check "names unreset bit"      {[string first "unknown: dout\[3\] is x, inputs driven, asserted, before any clock edge" $output] >= 0}
check "names floating bit"     {[string match "*unknown: ovr is z, inputs unknown, released*" $output]}
check "unknown cmp only"       {[regexp -all {unknown: valid } $output] == 1 && [string match "*valid is x, inputs unknown, released*" $output]}

# ------------------------------------------------------------------ bad inputs
lassign [reset_test missing [file join $cases no_such_file.sv]] status output
check "missing design fails"   {$status != 0 && [string match "*cannot read*" $output]}
lassign [reset_test not_verilog [file join $cases mult_missing.spice]] status output
check "build error fails"      {$status != 0}
lassign [reset_test no_figures [file join $cases ctrl_no_figures.sv]] status output
check "no figures fails"       {$status != 0 && [string match "*outputs_checked printed 0 times*" $output]}

report test_reset
