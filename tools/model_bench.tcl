#!/usr/bin/env tclsh
# ==============================================================================
# model_bench.tcl  model parameters from the blocks, model against transistors
# ==============================================================================
# Usage: tclsh tools/model_bench.tcl
# Runs as the model bench of signoff/fscv.toml, with SIGNOFF_HEADER,
# SIGNOFF_NETLIST and SIGNOFF_DIR set. Every failed simulation or unread
# figure exits non-zero.

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "model_bench: $message"
    exit 1
}

proc say {name value} { puts [format "%s = %.6g" $name $value] }

# ------------------------------------------------------------------ conversion
# The comparison, in ngspice and in the model: fine range, residual and DAC
# codes of benches/model/conversion.spice.
array set conversion {
    residual 20e-9  code_ox 21  code_red 10  hold_cycles 32  frames 3
}

# electrode of benches/electrode.spice and the integrator's swing target
set electrode_cdl 2.5e-9
set electrode_rs  5000.0
set swing_low     0.3
set swing_top     0.2

# ------------------------------------------------------------------ figures
# "name = value" lines of a log; each name must be there exactly once, with
# a number
proc read_figures {text names} {
    set figures [dict create]
    foreach name $names {
        set count 0
        foreach line [split $text \n] {
            if {[regexp "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)\\s*\$" $line -> value]} {
                incr count
                set found $value
            }
        }
        if {$count != 1} { fail "figure $name printed $count times" }
        if {![string is double -strict $found]} { fail "figure $name is not a number: $found" }
        dict set figures $name $found
    }
    return $figures
}

# ------------------------------------------------------------------ parameters
set parameter_names {
    gm_x c_int c_x c_dl r_s v_th out_min out_max cmp_offset cmp_hysteresis i_idle
    src_zero src_bit0 src_bit1 src_bit2 src_bit3 src_bit4
    snk_zero snk_bit0 snk_bit1 snk_bit2 snk_bit3 snk_bit4
    ref_src_fine ref_snk_fine ref_src_coarse ref_snk_coarse
}

# model parameters from the block figures; currents are into X
proc model_parameters {blocks comparator} {
    global electrode_cdl electrode_rs swing_low swing_top
    set b $blocks
    set idle [dict get $b i_idle]
    set p [dict create]
    dict set p gm_x           [dict get $b gm_x]
    dict set p c_int          [dict get $b c_int]
    dict set p c_x            [dict get $b c_x]
    dict set p c_dl           $electrode_cdl
    dict set p r_s            $electrode_rs
    dict set p v_th           [dict get $b v_th]
    dict set p out_min        $swing_low
    dict set p out_max        [expr {[dict get $b vdd_v] - $swing_top}]
    dict set p cmp_offset     [expr {1e-3*[dict get $comparator offset_mv]}]
    dict set p cmp_hysteresis [expr {1e-3*[dict get $comparator hyst_mv]}]
    dict set p i_idle         $idle
    foreach array {src snk} {
        set zero [dict get $b ${array}_code0]
        dict set p ${array}_zero [expr {$zero - $idle}]
        for {set bit 0} {$bit < 5} {incr bit} {
            dict set p $array\_bit$bit [expr {[dict get $b ${array}_code[expr {1 << $bit}]] - $zero}]
        }
    }
    foreach name {ref_src_fine ref_snk_fine ref_src_coarse ref_snk_coarse} {
        dict set p $name [expr {[dict get $b ${name}_on] - $idle}]
    }

    # a gross error in a block run must not pass as a parameter
    if {[dict get $p gm_x] <= 0} { fail "gm_x is not positive" }
    if {[dict get $p c_int] <= 0 || [dict get $p c_x] <= 0} { fail "capacitor not positive" }
    for {set bit 0} {$bit < 5} {incr bit} {
        set nominal [expr {80e-9*(1 << $bit)}]
        if {abs([dict get $p src_bit$bit]/$nominal - 1) > 0.2} { fail "source bit $bit is [dict get $p src_bit$bit] A" }
        if {abs(-[dict get $p snk_bit$bit]/$nominal - 1) > 0.2} { fail "sink bit $bit is [dict get $p snk_bit$bit] A" }
    }
    foreach {name nominal} {ref_src_fine 80e-9 ref_snk_fine -80e-9 ref_src_coarse 350e-9 ref_snk_coarse -350e-9} {
        if {abs([dict get $p $name]/$nominal - 1) > 0.2} { fail "$name is [dict get $p $name] A" }
    }
    return $p
}

proc write_parameters {path parameters} {
    global parameter_names
    set handle [open $path w]
    foreach name $parameter_names {
        if {![dict exists $parameters $name]} { close $handle; fail "no parameter $name" }
        puts $handle [format "%-15s %.9e" $name [dict get $parameters $name]]
    }
    close $handle
}

# ------------------------------------------------------------------ comparison
# Largest |model - transistor| over the frames after the discarded first one.
# Both runs must agree that exactly those frames are valid.
proc code_difference {model transistor frames} {
    set worst -1
    for {set k 1} {$k <= $frames} {incr k} {
        foreach run {model transistor} {
            set figures [set $run]
            foreach key [list code_f$k valid_f$k] {
                if {![dict exists $figures $key]} { fail "$run has no $key" }
                if {![string is integer -strict [dict get $figures $key]]} { fail "$run $key is not an integer" }
            }
            set expected [expr {$k > 1 ? 1 : 0}]
            if {[dict get $figures valid_f$k] != $expected} { fail "$run frame $k has valid [dict get $figures valid_f$k]" }
        }
        if {$k == 1} continue
        set difference [expr {abs([dict get $model code_f$k] - [dict get $transistor code_f$k])}]
        if {$difference > $worst} { set worst $difference }
    }
    if {$worst < 0} { fail "no valid frame to compare" }
    return $worst
}

# ------------------------------------------------------------------ runs
# Copies a deck with $ROOT, $SIGNOFF_* and the nested $ROOT includes written
# out, because ngspice expands no variable in a path.
proc expand_deck {source} {
    global root env
    set handle [open $source]
    set text [read $handle]
    close $handle
    set text [string map [list \$SIGNOFF_HEADER $env(SIGNOFF_HEADER) \$SIGNOFF_NETLIST $env(SIGNOFF_NETLIST) \
                              \$SIGNOFF_DIR $env(SIGNOFF_DIR) \$ROOT $root] $text]
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\.include\s+(\S+)} $line -> path] && [string match $root/* $path]} {
            lappend lines "* $line" [expand_deck $path]
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

proc run_ngspice {name source} {
    global env
    set directory $env(SIGNOFF_DIR)
    set deck [file join $directory $name.spice]
    set text [expand_deck $source]
    if {![string match "*$env(SIGNOFF_HEADER)*" $text]} {
        # a project bench deck: the includes go after its title line
        set title [string range $text 0 [string first \n $text]]
        set text "$title.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n[string range $text [string length $title] end]"
    }
    set handle [open $deck w]
    puts $handle $text
    close $handle
    set log [file join $directory $name.log]
    if {[catch {exec ngspice -b $deck >& $log < /dev/null} message]} {
        fail "ngspice $name failed: $message (log $log)"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {[regexp -line {^.*(Error|error:|aborted).*$} $text line]} { fail "ngspice $name: $line" }
    if {![regexp {Total analysis time \(seconds\)\s*=\s*(\S+)} $text -> seconds]} { fail "ngspice $name did not end" }
    say cpu_${name}_s $seconds
    return $text
}

# codes, valid levels and ovr of a channel run, read with tools/frames.tcl
proc transistor_frames {table frames} {
    global root
    interp create reader
    reader eval [list source [file join $root tools frames.tcl]]
    reader eval [list set path $table]
    reader eval {set table [read_table $path]}
    reader eval {check_release $table}
    set result [dict create]
    set codes [reader eval "codes \$table $frames"]
    for {set k 1} {$k <= $frames} {incr k} {
        dict set result code_f$k [lindex $codes [expr {$k - 1}]]
        dict set result valid_f$k [reader eval "level_at \$table valid \[frame_time \$table $k\]"]
        dict set result res_f$k [reader eval "residue \$table $k"]
    }
    dict set result ovr_seen [reader eval "ovr_seen \$table $frames"]
    dict set result residual [reader eval {first $table p_iin}]
    interp delete reader
    return $result
}

# fscv_int's MIM units: Cint from plate to X, and the capacitors from X to
# vss, at the corner's capacitance per area and perimeter
proc capacitor_file {netlist path} {
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    set inside 0
    set cint {}
    set cx {}
    foreach line [split $text \n] {
        if {[regexp {^\.subckt\s+fscv_int\s} $line]} { set inside 1 }
        if {!$inside} continue
        if {[regexp {^\.ends} $line]} break
        if {[regexp {^\S+\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s+w=(\S+)\s+l=(\S+)} $line -> top bottom w l]} {
            set term "$w*$l*camimc + 2*($w + $l)*cpmimc"
            if {$top eq "plate" && $bottom eq "x"} {
                lappend cint $term
            } elseif {$top eq "x" && $bottom eq "vss"} {
                lappend cx $term
            } else {
                fail "MIM capacitor of fscv_int between $top and $bottom"
            }
        }
    }
    if {[llength $cint] == 0 || [llength $cx] == 0} { fail "fscv_int has no Cint or no capacitor at X" }
    set handle [open $path w]
    puts $handle ".param cint_model = {[join $cint { + }]}"
    puts $handle ".param cx_model = {[join $cx { + }]}"
    close $handle
}

proc run_model {parameters} {
    global root env conversion
    set directory $env(SIGNOFF_DIR)
    set image [file join $directory model.vvp]
    if {[catch {exec iverilog -g2012 -s conversion_tb -o $image \
                    [file join $root benches model conversion_tb.sv] \
                    [file join $root model fscv_model.sv] [file join $root rtl fscv_ctrl.sv] 2>@1} message]} {
        fail "iverilog: $message"
    }
    set background [expr {($conversion(code_ox) - $conversion(code_red))*80e-9}]
    set start [clock milliseconds]
    if {[catch {exec vvp -n $image +model_params=$parameters +residual=$conversion(residual) \
                    +background=$background +win_ox=1 +win_red=1 +code_ox=$conversion(code_ox) \
                    +code_red=$conversion(code_red) +hold_cycles=$conversion(hold_cycles) \
                    +frames=$conversion(frames) 2>@1} output]} {
        fail "model run failed: $output"
    }
    say model_wall_s [expr {([clock milliseconds] - $start)/1000.0}]
    return $output
}

# ------------------------------------------------------------------ main
# Block runs at the bench's corner, and the model's parameter file from them
proc corner_parameters {path} {
    global env root
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($name)]} { fail "$name is not set" }
    }
    set directory $env(SIGNOFF_DIR)
    set spiceinit [open [file join $directory .spiceinit] w]
    puts $spiceinit "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $spiceinit
    cd $directory

    capacitor_file $env(SIGNOFF_NETLIST) [file join $directory capacitors.spice]
    set text [run_ngspice blocks [file join $root benches model blocks.spice]]
    set blocks [read_figures $text {
        i_idle v_th c_int c_x vdd_v gm_x
        src_code0 src_code1 src_code2 src_code4 src_code8 src_code16
        snk_code0 snk_code1 snk_code2 snk_code4 snk_code8 snk_code16
        ref_src_fine_on ref_snk_fine_on ref_src_coarse_on ref_snk_coarse_on
    }]
    set text [run_ngspice comparator [file join $root benches cmp.spice]]
    set comparator [read_figures $text {offset_mv hyst_mv}]

    set parameters [model_parameters $blocks $comparator]
    write_parameters $path $parameters
    dict for {name value} $parameters { say param_$name $value }
}

proc main {} {
    global env root conversion
    set path [file join $env(SIGNOFF_DIR) model_params.txt]
    corner_parameters $path
    set directory $env(SIGNOFF_DIR)

    # model
    set model [read_figures [run_model $path] [model_keys $conversion(frames)]]

    # transistors
    run_ngspice conversion [file join $root benches model conversion.spice]
    set transistor [transistor_frames [file join $directory frames.txt] $conversion(frames)]
    if {[dict get $transistor ovr_seen] != 0} { fail "ovr in the transistor run" }
    if {abs([dict get $transistor residual] - $conversion(residual)) > 1e-12} { fail "the deck's residual is not the model's" }
    if {[catch {exec tclsh [file join $root tools decisions.tcl] [file join $directory decisions.txt] 2>@1} output]} {
        fail "decisions.tcl: $output"
    }
    puts $output

    for {set k 1} {$k <= $conversion(frames)} {incr k} {
        if {[dict get $model ovr_f$k] != 0} { fail "ovr in model frame $k" }
        say code_model_f$k [dict get $model code_f$k]
        say code_transistor_f$k [dict get $transistor code_f$k]
    }
    say code_diff_lsb [code_difference $model $transistor $conversion(frames)]
    say code_diff_corr_lsb [corrected_difference $model $transistor $conversion(frames)]
}

# Largest difference of the codes corrected by the change of the charge state
# across each frame, which takes out the quantisation at the boundaries
proc corrected_difference {model transistor frames} {
    set worst -1
    for {set k 2} {$k <= $frames} {incr k} {
        set j [expr {$k - 1}]
        foreach run {model transistor} {
            set figures [set $run]
            foreach key [list res_f$j res_f$k] {
                if {![dict exists $figures $key]} { fail "$run has no $key" }
            }
            set corr($run) [expr {[dict get $figures code_f$k] - ([dict get $figures res_f$k] - [dict get $figures res_f$j])}]
            say corr_${run}_f$k $corr($run)
        }
        set difference [expr {abs($corr(model) - $corr(transistor))}]
        if {$difference > $worst} { set worst $difference }
    }
    if {$worst < 0} { fail "no valid frame to compare" }
    return $worst
}

proc model_keys {frames} {
    set keys {}
    for {set k 1} {$k <= $frames} {incr k} { lappend keys code_f$k valid_f$k ovr_f$k res_f$k }
    return $keys
}

# "--parameters PATH" stops after the parameter file, for the benches that
# run the model alone
if {[info exists argv0] && [file tail $argv0] eq "model_bench.tcl"} {
    if {[llength $argv] == 2 && [lindex $argv 0] eq "--parameters"} {
        corner_parameters [file normalize [lindex $argv 1]]
    } elseif {[llength $argv] == 0} {
        main
    } else {
        fail "usage: tclsh tools/model_bench.tcl ?--parameters PATH?"
    }
}
