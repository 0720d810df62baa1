#!/usr/bin/env tclsh
# ==============================================================================
# test_mult.tcl  the project's cells and bad inputs for tools/check_mult.tcl
# ==============================================================================
set root   [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root tools check_mult.tcl]
source [file join [file dirname [info script]] testlib.tcl]

# cells as built
lassign [run_tool $script {*}[glob [file join $root cells *.spice]]] status output
check "cells pass"          {$status == 0}
check "cells have devices"  {[figure $output kit_devices] > 100}
check "cells no fault"      {[figure $output mult_faults] eq "0"}

# one device without mult, one with a different mult on a continuation line
lassign [run_tool $script [file join $root tests cases mult_missing.spice]] status output
check "bad case fails"      {$status != 0}
check "bad case counts 2"   {[figure $output mult_faults] eq "2"}
check "names missing mult"  {[string match "*xm_none has m=3 and mult=none*" $output]}
check "names unequal mult"  {[string match "*xm_split has m=2 and mult=5*" $output]}

# missing file, and a file without kit devices
lassign [run_tool $script [file join $root tests cases no_such_file.spice]] status output
check "missing file fails"  {$status != 0 && [string match "*cannot read*" $output]}
lassign [run_tool $script $script] status output
check "no device fails"     {$status != 0 && [string match "*no kit device*" $output]}
lassign [run_tool $script] status output
check "no argument fails"   {$status != 0 && [string match "*usage*" $output]}

report test_mult
