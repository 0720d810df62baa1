#!/usr/bin/env tclsh
# ==============================================================================
# test_frames.tcl  known answers and bad inputs for tools/frames.tcl
# ==============================================================================
set root   [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root tools frames.tcl]
set work   [file join $root build tests frames]
file mkdir $work

set tclk 390.625e-9
source [file join [file dirname [info script]] testlib.tcl]

# ------------------------------------------------------------------ tables
# One row before the first frame, the release of hold and one row at each
# frame's read time, so the decoder sees exactly the words given. held, parked
# and xmove give, frame by frame in LSB, Cint's charge at the end of the frame
# and what X holds on the double layer and on its own capacitance.
proc write_table {name words args} {
    global work tclk
    array set opt {nfr 512 lsb 156.25e-12 fs 40e-9 iin 10e-9 ida 0 release {} ovr 0 vdd 1.8 drop {} garble 0 nfm {}
                   held {} parked {} xmove {} cint 20e-12 cx 40e-12 cdl 2.5e-9 garble_state 0}
    array set opt $args
    if {$opt(release) eq ""} { set opt(release) 24 }
    set t0  [expr {130.5*$tclk}]
    set q   [expr {$opt(lsb)*$opt(nfr)*$tclk}]
    set vth 0.9
    set columns {time vdd_s hold valid ovr d8 d7 d6 d5 d4 d3 d2 d1 d0 p_t0 p_nfr p_lsb p_fs p_iin p_ida inp vth we xdl p_cint p_cx p_cdl}
    if {$opt(nfm) ne ""} { lappend columns p_nfm }
    set keep {}
    foreach column $columns { if {[lsearch -exact $opt(drop) $column] < 0} { lappend keep $column } }
    set path [file join $work $name.txt]
    set handle [open $path w]
    puts $handle $keep

    # each row: time hold valid ovr word plate x double-layer
    set rows {}
    lappend rows [list [expr {$t0 - $tclk}] 1 0 0 0 $vth 1.4 0]
    lappend rows [list [expr {$t0 + $opt(release)*$tclk}] 0 0 0 0 $vth 1.4 0]
    set k 0
    set previous 0
    foreach word $words {
        incr k
        set tb [expr {$t0 + $k*$opt(nfr)*$tclk - 1e-9}]
        set held   [expr {$k <= [llength $opt(held)]   ? [lindex $opt(held) $k-1]   : 0}]
        set parked [expr {$k <= [llength $opt(parked)] ? [lindex $opt(parked) $k-1] : 0}]
        set xmove  [expr {$k <= [llength $opt(xmove)]  ? [lindex $opt(xmove) $k-1]  : 0}]
        set plate [expr {$vth + $held*$q/$opt(cint)}]
        set x     [expr {1.4 + $xmove*$q/($opt(cint) + $opt(cx))}]
        set layer [expr {$parked*$q/$opt(cdl)}]
        # flat for 1 ns around each read, so the interpolation returns the value given
        foreach t [list [expr {$tb - 0.5e-9}] [expr {$tb + 0.5e-9}]] { lappend rows [list $t 0 0 0 $previous $plate $x $layer] }
        lappend rows [list [expr {$t0 + $k*$opt(nfr)*$tclk + $tclk/2}] 0 [expr {$k > 1}] $opt(ovr) $word $vth 1.4 0]
        set previous $word
    }
    foreach row $rows {
        lassign $row t hold valid ovr word plate x layer
        set bits {}
        set magnitude [expr {abs($word)}]
        lappend bits [expr {$word >= 0 ? $opt(vdd) : 0}]
        for {set bit 7} {$bit >= 0} {incr bit -1} { lappend bits [expr {($magnitude >> $bit) & 1 ? $opt(vdd) : 0}] }
        set values [list $t $opt(vdd) [expr {$hold*$opt(vdd)}] [expr {$valid*$opt(vdd)}] [expr {$ovr*$opt(vdd)}] {*}$bits \
                        $t0 $opt(nfr) $opt(lsb) $opt(fs) $opt(iin) $opt(ida) $plate $vth $x $layer $opt(cint) $opt(cx) $opt(cdl) $opt(nfm)]
        set line {}
        foreach column $columns value $values {
            if {[lsearch -exact $keep $column] < 0} continue
            if {$opt(garble_state) && $column eq "inp" && $t > $t0 + $opt(nfr)*$tclk} { set value 0.9x }
            lappend line $value
        }
        if {$opt(garble) && $t > $t0 + $opt(nfr)*$tclk} { set line [lreplace $line 5 5 1.8x] }
        puts $handle $line
    }
    close $handle
    return $path
}

proc run_frames {mode path} {
    global script
    return [run_tool $script $mode $path]
}

# ------------------------------------------------------------------ dc
lassign [run_frames dc [write_table dc_exact {60 64}]] status output
check "dc exact reading"      {$status == 0 && abs([figure $output abs_err_lsb]) < 1e-9}
check "dc second frame read"  {[figure $output code_f2] == 64 && [figure $output code_f1] == 60}
check "dc valid rules"        {[figure $output valid_first] == 0 && [figure $output valid_second] == 1}

lassign [run_frames dc [write_table dc_half {60 32}]] status output
check "dc factor of two"      {$status == 0 && abs([figure $output abs_err_lsb] - 32) < 1e-9}

lassign [run_frames dc [write_table dc_sign {60 -64}]] status output
check "dc swapped sign"       {$status == 0 && abs([figure $output abs_err_lsb] - 128) < 1e-9}

lassign [run_frames dc [write_table dc_negative {-222 -224} iin -35e-9]] status output
check "dc negative input"     {$status == 0 && abs([figure $output abs_err_lsb]) < 1e-9}
check "dc gain error sign"    {abs([figure $output gain_err_pct]) < 1e-9}

# ------------------------------------------------------------------ transfer
lassign [run_frames transfer [write_table tr_coarse {110 115} nfr 256 lsb [expr {350e-9/256}] fs 175e-9 iin [expr {0.9*175e-9}]]] status output
set expected [expr {100.0*abs(115 - 0.9*175e-9/(350e-9/256))*(350e-9/256)/175e-9}]
check "transfer coarse error" {$status == 0 && abs([figure $output abs_err_pct_fs] - $expected) < 1e-4}

# ------------------------------------------------------------------ scan
lassign [run_frames scan [write_table scan_fine {-120 -128 -160} ida 5e-9]] status output
check "scan exact step"       {$status == 0 && abs([figure $output da_err_lsb]) < 1e-9}
check "scan step code"        {[figure $output da_code] == -32}
check "scan step applied"     {abs([figure $output da_applied_na] - 5) < 1e-6}
check "scan step read back"   {abs([figure $output da_read_na] - 32*80.0/512) < 1e-6}

lassign [run_frames scan [write_table scan_swapped {-120 -160 -128} ida 5e-9]] status output
check "scan frames swapped"   {$status == 0 && abs([figure $output da_err_lsb] - 64) < 1e-9}
check "scan swapped reads back" {abs([figure $output da_read_na] + 32*80.0/512) < 1e-6}

lassign [run_frames scan [write_table scan_ovr {-120 -128 -160} ida 5e-9 ovr 1]] status output
check "scan fails on ovr"     {$status != 0}

# ------------------------------------------------------------------ ripple
lassign [run_frames ripple [write_table ripple_up {64 64 66}]] status output
check "ripple shift up"       {$status == 0 && abs([figure $output shift_lsb] - 2) < 1e-9}
lassign [run_frames ripple [write_table ripple_down {64 66 64}]] status output
check "ripple shift down"     {$status == 0 && abs([figure $output shift_lsb] - 2) < 1e-9}

# ------------------------------------------------------------------ charge state
# Digital errors are left unequal to the corrections, so a swapped sign reads
# another value.
lassign [run_frames dc [write_table dc_state {60 63} held {0.4 -0.3}]] status output
check "state read at the boundary" {$status == 0 && abs([figure $output res_f1] - 0.4) < 1e-6 && abs([figure $output res_f2] + 0.3) < 1e-6}
check "dc corrected code"     {abs([figure $output corr_f2] - 63.7) < 1e-6}
check "dc corrected error"    {abs([figure $output abs_err_corr_lsb] - 0.3) < 1e-6}
check "dc digital error kept" {abs([figure $output abs_err_lsb] - 1) < 1e-9}

lassign [run_frames dc [write_table dc_state_neg {-60 -65} iin -10e-9 held {-0.2 0.7}]] status output
check "dc negative state"     {$status == 0 && abs([figure $output corr_f2] + 65.9) < 1e-6}

lassign [run_frames dc [write_table dc_parked {60 66} held {0.1 0.1} parked {0 -2.5}]] status output
check "double layer counted"  {$status == 0 && abs([figure $output res_f2] - 2.6) < 1e-6 && abs([figure $output corr_f2] - 63.5) < 1e-6}
lassign [run_frames dc [write_table dc_xmove {60 66} held {0.1 0.1} xmove {0.5 -1.5}]] status output
check "X capacitance counted" {$status == 0 && abs([figure $output corr_f2] - 64) < 1e-6}

lassign [run_frames transfer [write_table tr_state {110 119} nfr 256 lsb [expr {350e-9/256}] fs 175e-9 iin [expr {0.9*175e-9}] held {-0.4 0.0} parked {-5.6 -9.3}]] status output
check "transfer corrected"    {$status == 0 && abs([figure $output corr_f2] - (119 - 4.1)) < 1e-6}
check "transfer digital error" {abs([figure $output abs_err_lsb] - 3.8) < 1e-6}
check "transfer corrected pct" {abs([figure $output abs_err_corr_pct_fs] - 100.0*abs(114.9 - 115.2)*(350e-9/256)/175e-9) < 1e-4}

lassign [run_frames scan [write_table scan_state {-120 -128 -161} ida 5e-9 held {0.2 -0.6 -0.3}]] status output
check "scan corrected step"   {$status == 0 && abs([figure $output da_code_corr] + 34.1) < 1e-6}
check "scan corrected error"  {abs([figure $output da_err_corr_lsb] - 2.1) < 1e-6 && abs([figure $output da_err_lsb] - 1) < 1e-9}

lassign [run_frames ripple [write_table ripple_state_up {64 64 66} held {0.1 -0.6 0.1}]] status output
check "ripple corrected up"   {$status == 0 && abs([figure $output shift_corr_lsb] - 0.6) < 1e-6}
lassign [run_frames ripple [write_table ripple_state_down {64 66 64} held {0.1 0.6 -0.3}]] status output
check "ripple corrected down" {$status == 0 && abs([figure $output shift_corr_lsb] - 0.6) < 1e-6}
lassign [run_frames ripple [write_table ripple_state_large {64 64 64} held {0.0 0.9 -0.9}]] status output
check "ripple shift from state" {$status == 0 && abs([figure $output shift_corr_lsb] - 2.7) < 1e-6}

lassign [run_frames dc [write_table dc_no_layer {60 63} held {0.4 -0.3} drop xdl]] status output
check "missing state column fails" {$status != 0}
lassign [run_frames dc [write_table dc_garbled_state {60 63} held {0.4 -0.3} garble_state 1]] status output
check "garbled state fails"   {$status != 0}
lassign [run_frames dc [write_table dc_no_cap {60 63} held {0.4 -0.3} cint 0]] status output
check "zero Cint fails"       {$status != 0}

# the decoder with the sign of the correction swapped must miss the known answer
file mkdir [file join $work swapped]
set swapped [file join $work swapped frames.tcl]
file copy -force $script $swapped
if {[catch {exec patch -s $swapped [file join $root tests cases frames_state_sign.patch]} message]} {
    check "swapped sign patch applies" 0
} else {
    lassign [run_tool $swapped dc [write_table dc_state_swapped {60 63} held {0.4 -0.3}]] status output
    check "swapped sign misses"   {$status == 0 && abs([figure $output corr_f2] - 63.7) > 0.5}
}

# ------------------------------------------------------------------ bad inputs
lassign [run_frames dc [file join $work no_such_table.txt]] status output
check "missing table fails"   {$status != 0}
lassign [run_frames dc [write_table dc_nobit {60 64} drop d3]] status output
check "missing column fails"  {$status != 0}
lassign [run_frames dc [write_table dc_garbled {60 64} garble 1]] status output
check "garbled value fails"   {$status != 0}
lassign [run_frames dc [write_table dc_late {60 64} release 20]] status output
check "early release fails"   {$status != 0}

# release against a settled frame, in both orders, and a bad frame count
lassign [run_frames dc [write_table dc_release {-92 -104 -100} iin -10e-9 nfm 3]] status output
check "release three frames"  {$status == 0 && [figure $output code_f3] == -100}
check "release error"         {abs([figure $output release_err_lsb] - 4) < 1e-9}
check "release static error"  {abs([figure $output abs_err_lsb] - 40) < 1e-9}
lassign [run_frames dc [write_table dc_release_rev {-92 -100 -104} iin -10e-9 nfm 3]] status output
check "release error reversed" {$status == 0 && abs([figure $output release_err_lsb] - 4) < 1e-9}
lassign [run_frames dc [write_table dc_two {60 64} nfm 2]] status output
check "two frames no release" {$status == 0 && [figure $output release_err_lsb] eq ""}
lassign [run_frames dc [write_table dc_nfm_bad {60 64 64 64} nfm 4]] status output
check "four frames fail"      {$status != 0}

lassign [run_frames transfer [write_table tr_coarse_quarter_release {110 115} nfr 256 lsb [expr {350e-9/256}] fs 175e-9 iin [expr {0.9*175e-9}] release 64]] status output
check "release a quarter frame in fails" {$status != 0}
lassign [run_frames dc [write_table dc_short {60}]] status output
check "short run fails"       {$status != 0}
lassign [run_frames nomode [write_table dc_mode {60 64}]] status output
check "unknown mode fails"    {$status != 0}

report frames
