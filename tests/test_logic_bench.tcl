#!/usr/bin/env tclsh
# ==============================================================================
# test_logic_bench.tcl  known answers and bad inputs for tools/logic_bench.sh
# ==============================================================================
set root   [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root tools logic_bench.sh]
set work   [file join $root build tests logic_bench]
set cases  [file join $root tests cases]
file mkdir $work

source [file join [file dirname [info script]] testlib.tcl]

# each case in its own folder, as signoff gives each run
proc logic_bench {name args} {
    global script work
    set ::env(SIGNOFF_DIR) [file join $work $name]
    set status [catch {exec bash $script {*}$args 2>@1} output]
    return [list $status $output]
}

# ------------------------------------------------------------------ known answers
lassign [logic_bench clean] status output
set clean_checks [figure $output checks]
check "clean design"           {$status == 0 && [figure $output failures] == 0}
check "clean design counted"   {$clean_checks >= 100000}

# The design itself under another name, with valid tied low: the 16 valid
# frames around the model and the 11 scripted ones each fail once in the
# cycle check and once in the frame check.
set handle [open [file join $root rtl fscv_ctrl.sv]]
set design [read $handle]
close $handle
set core [file join $work fscv_ctrl_core.sv]
set handle [open $core w]
puts -nonewline $handle [regsub {module fscv_ctrl } $design {module fscv_ctrl_core }]
close $handle

lassign [logic_bench valid_low [file join $cases ctrl_valid_low.sv] $core] status output
set lines [regexp -all -line {^FAIL } $output]
check "valid low counted"      {$status == 0 && [figure $output failures] == 54}
check "valid low every check"  {[figure $output checks] == $clean_checks}
check "valid low listed"       {$lines == 54 && [regexp -all -line {^FAIL .*valid is 0, expected 1$} $output] == 54}
check "names the frame"        {[string first "FAIL model frame 2: valid is 0, expected 1" $output] >= 0}
check "names the cycle"        {[string first "FAIL scripted frame 3 cycle 0: valid is 0, expected 1" $output] >= 0}

# ------------------------------------------------------------------ bad inputs
lassign [logic_bench missing [file join $cases no_such_file.sv]] status output
check "missing design fails"   {$status != 0 && [string match "*cannot read*" $output]}
lassign [logic_bench not_verilog [file join $cases mult_missing.spice]] status output
check "build error fails"      {$status != 0}
lassign [logic_bench no_figures [file join $cases ctrl_no_figures.sv]] status output
check "no figures fails"       {$status != 0 && [string match "*failures printed 0 times*" $output]}
lassign [logic_bench garbled [file join $cases ctrl_garbled_figures.sv]] status output
check "garbled figures fail"   {$status != 0 && [string match "*failures printed 0 times*" $output]}
lassign [logic_bench twice [file join $cases ctrl_twice_figures.sv]] status output
check "figure twice fails"     {$status != 0 && [string match "*failures printed 2 times*" $output]}

report test_logic_bench
