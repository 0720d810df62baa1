# ==============================================================================
# fscv_dac.tcl  layout of the subtraction DAC fscv_dac
# ==============================================================================

set gds_out "build/gds/fscv_dac.gds"

drc off
snap internal
load fscv_dac -force

# ------------------------------------------------------------------------------
# Drawing primitives (um)
# ------------------------------------------------------------------------------

proc um {v} { return [expr {round($v * 200)}] }

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc at {x y} {
    box values [um $x] [um $y] [um $x] [um $y]
}

# vertical metal1 wire of stub width
proc m1v {x y0 y1} {
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    rect metal1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
}

proc m2h {y x0 x1} {
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    rect metal2 $x0 [expr {$y - 0.13}] $x1 [expr {$y + 0.13}]
}

proc m3v {x y0 y1} {
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    rect metal3 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1
}

# via1 whose metal1 runs along a vertical stub and metal2 along a track
proc via1 {x y} {
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect metal2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    box values [um [expr {$x - 0.14}]] [um [expr {$y - 0.14}]] [um [expr {$x + 0.14}]] [um [expr {$y + 0.14}]]
    sky130::via2_draw
}

# diffusion or poly contact with local interconnect and metal1 on top
proc contact {x y w diff cont} {
    at $x $y
    sky130::draw_contact $w 0.17 0.1 0.08 0.17 $diff $cont locali horz
    box values [um [expr {$x - $w/2 + 0.1}]] [um [expr {$y - 0.085}]] [um [expr {$x + $w/2 - 0.1}]] [um [expr {$y + 0.085}]]
    sky130::mcon_draw
}

proc polycontact {x y} {
    at $x $y
    sky130::draw_contact 0.17 0.17 0.1 0.08 0.17 poly polycont locali vert
    box values [um [expr {$x - 0.085}]] [um [expr {$y - 0.085}]] [um [expr {$x + 0.085}]] [um [expr {$y + 0.085}]]
    sky130::mcon_draw vert
}

# ------------------------------------------------------------------------------
# Unit arrays
# ------------------------------------------------------------------------------

# Every unit is one vertical stripe: nstack L=20 gates in series on a 1.6 um
# diffusion, then the W=4 L=1 cascode. A unit spans the whole array height, so a
# gradient along y is common to all units and the centroid is only a matter of x.
set pitch   5.0
set band    0.7
set lmir    20.0
set nstack  8
set units   {ref 25 0 2 1 4 2 8 3 16 4 32}
set groups  {ref 0 1 2 3 4}

proc band_y {k} {
    global band lmir
    return [expr {$k * ($band + $lmir) + $band / 2}]
}

proc gate_span {k} {
    global band lmir
    set y0 [expr {($k - 1) * ($band + $lmir) + $band}]
    return [list $y0 [expr {$y0 + $lmir}]]
}

# common-centroid order: one reference unit at the centre, then mirrored pairs
# handed out so that every group is spread evenly over the half row
proc centroid_order {} {
    global units
    set pairs [expr {([tcl::mathop::+ {*}[dict values $units]] - 1) / 2}]
    foreach {g n} $units {
        dict set want $g [expr {$g eq "ref" ? ($n - 1) / 2 : $n / 2}]
        dict set have $g 0
    }
    set half {}
    for {set p 1} {$p <= $pairs} {incr p} {
        set best ""
        foreach {g n} $want {
            set lag [expr {$n * ($p - 0.5) / $pairs - [dict get $have $g]}]
            if {[dict get $have $g] < $n && ($best eq "" || $lag > $bestlag)} {
                set best $g
                set bestlag $lag
            }
        }
        dict incr have $best
        lappend half $best
    }
    return [concat [lreverse $half] ref $half]
}

# Draws one array with its origin at (x0, y0). kind is p (source, thick oxide,
# in an nwell on vdd3) or n (sink, thin oxide, in the substrate on vss).
# Returns the top channel's tracks by group, the x extent and the top edge.
proc draw_array {kind x0 y0} {
    global pitch band lmir groups nstack
    if {$kind eq "p"} {
        set diff mvpdiff; set cont mvpdiffc
        set tap mvnsubdiff; set tapc mvnsubdiffcont
    } else {
        set diff ndiff; set cont ndiffc
        set tap psubdiff; set tapc psubdiffcont
    }
    set order [centroid_order]
    set count [llength $order]
    set xl [expr {$x0}]
    set xr [expr {$x0 + ($count + 1) * $pitch}]
    set first [expr {$x0 + $pitch}]
    set last  [expr {$x0 + $count * $pitch}]
    set y8    [expr {$y0 + $nstack * ($band + $lmir)}]
    set ytop  [expr {$y8 + 2.9}]

    # top channel, one track a group for the cascode drains
    set g 0
    foreach name $groups {
        dict set track $name [expr {$ytop + 1.5 + $g}]
        incr g
    }

    # stripes
    set i 0
    foreach name $order {
        set c [expr {$first + $i * $pitch}]
        rect $diff [expr {$c - 0.8}] $y0 [expr {$c + 0.8}] [expr {$y8 + 0.4}]
        rect $diff [expr {$c - 2.0}] [expr {$y8 + 0.4}] [expr {$c + 2.0}] [expr {$y8 + 2.9}]
        contact $c [expr {$y0 + [band_y 0]}] 1.3 $diff $cont
        set gi [lsearch $groups $name]
        for {set k 1} {$k <= $nstack} {incr k} {
            set yc [expr {$k < $nstack ? $y0 + [band_y $k] : $y8 + 0.8}]
            contact $c $yc 1.3 $diff $cont
            set yt [expr {$y0 + [lindex [gate_span $k] 1] - 1.5 - $gi}]
            m1v $c $yc $yt
            via1 $c $yt
        }
        contact $c [expr {$y8 + 2.55}] 1.3 $diff $cont
        m1v $c [expr {$y8 + 2.55}] [dict get $track $name]
        via1 $c [dict get $track $name]
        incr i
    }

    # mirror and cascode gates, contacted at both ends
    for {set k 1} {$k <= $nstack} {incr k} {
        lassign [gate_span $k] g0 g1
        rect poly [expr {$first - 3.3}] [expr {$y0 + $g0}] [expr {$last + 3.3}] [expr {$y0 + $g1}]
        polycontact [expr {$first - 3.0}] [expr {$y0 + ($g0 + $g1) / 2}]
        polycontact [expr {$last + 3.0}]  [expr {$y0 + ($g0 + $g1) / 2}]
    }
    rect poly [expr {$first - 3.3}] [expr {$y8 + 1.2}] [expr {$last + 3.3}] [expr {$y8 + 2.2}]
    polycontact [expr {$first - 3.0}] [expr {$y8 + 1.7}]
    polycontact [expr {$last + 3.0}]  [expr {$y8 + 1.7}]
    set ybias [dict get $track ref]
    foreach x [list [expr {$first - 3.0}] [expr {$last + 3.0}]] {
        m1v $x [expr {$y0 + [band_y 0] + 10.0}] $ybias
        via1 $x $ybias
    }

    # group tracks over the gates, inside the row
    for {set k 1} {$k <= $nstack} {incr k} {
        for {set gi 0} {$gi < [llength $groups]} {incr gi} {
            set yt [expr {$y0 + [lindex [gate_span $k] 1] - 1.5 - $gi}]
            m2h $yt [expr {$first - 0.5}] [expr {$last + 0.5}]
        }
    }
    foreach name $groups {
        set x1 [expr {$name eq "ref" ? $last + 3.2 : $last + 0.5}]
        set x0t [expr {$name eq "ref" ? $first - 3.2 : $first - 0.5}]
        m2h [dict get $track $name] $x0t $x1
    }

    # dummy stripes, every terminal on the supply
    foreach {c out} [list $xl -1 $xr 1] {
        rect $diff [expr {$c - 0.8}] $y0 [expr {$c + 0.8}] [expr {$y8 + $band}]
        for {set k 0} {$k <= $nstack} {incr k} {
            contact $c [expr {$y0 + [band_y $k]}] 1.3 $diff $cont
        }
        m1v $c [expr {$y0 + [band_y 0]}] [expr {$y0 + [band_y $nstack]}]
        set xp [expr {$c + $out * 3.0}]
        for {set k 1} {$k <= $nstack} {incr k} {
            lassign [gate_span $k] g0 g1
            if {$out < 0} {
                rect poly [expr {$c - 3.3}] [expr {$y0 + $g0}] [expr {$c + 1.1}] [expr {$y0 + $g1}]
            } else {
                rect poly [expr {$c - 1.1}] [expr {$y0 + $g0}] [expr {$c + 3.3}] [expr {$y0 + $g1}]
            }
            polycontact $xp [expr {$y0 + ($g0 + $g1) / 2}]
        }
        m1v $xp [expr {$y0 + [band_y 0]}] [expr {$y0 + [lindex [gate_span $nstack] 0] + $lmir / 2}]
    }

    # supply rail on the sources, with the body tap below it
    set yb [expr {$y0 + [band_y 0]}]
    set ytap [expr {$y0 - 1.05}]
    rect $tap [expr {$xl - 3.3}] [expr {$ytap - 0.25}] [expr {$xr + 3.3}] [expr {$ytap + 0.25}]
    contact [expr {($xl + $xr) / 2}] $ytap [expr {$xr - $xl + 6.0}] $tap $tapc
    rect metal1 [expr {$xl - 3.3}] [expr {$ytap - 0.2}] [expr {$xr + 3.3}] [expr {$yb + 0.2}]

    # Latch-up needs a tap within 15 um of every diffusion, so each gap between
    # stripes holds a tap at every band and a strap up to a tap row over the
    # cascodes. The gaps beside the dummies get the same, so every unit sees
    # the same neighbours.
    set ytop_tap [expr {$y8 + 3.57}]
    rect $tap [expr {$xl - 3.3}] [expr {$ytop_tap - 0.17}] [expr {$xr + 3.3}] [expr {$ytop_tap + 0.17}]
    at [expr {($xl + $xr) / 2}] $ytop_tap
    sky130::draw_contact [expr {$xr - $xl + 6.0}] 0.17 0.085 0.08 0.17 $tap $tapc locali horz
    for {set x [expr {$xl - $pitch / 2}]} {$x < $xr + $pitch} {set x [expr {$x + $pitch}]} {
        for {set k 1} {$k < $nstack} {incr k} {
            set yk [expr {$y0 + [band_y $k]}]
            rect $tap [expr {$x - 0.4}] [expr {$yk - 0.17}] [expr {$x + 0.4}] [expr {$yk + 0.17}]
            at $x $yk
            sky130::draw_contact 0.17 0.17 0.085 0.08 0.17 $tap $tapc locali horz
            box values [um [expr {$x - 0.085}]] [um [expr {$yk - 0.085}]] [um [expr {$x + 0.085}]] [um [expr {$yk + 0.085}]]
            sky130::mcon_draw
        }
        box values [um [expr {$x - 0.085}]] [um [expr {$ytop_tap - 0.085}]] [um [expr {$x + 0.085}]] [um [expr {$ytop_tap + 0.085}]]
        sky130::mcon_draw
        rect metal1 [expr {$x - 0.15}] [expr {$ytap - 0.2}] [expr {$x + 0.15}] [expr {$ytop_tap + 0.2}]
    }
    if {$kind eq "p"} {
        rect nwell [expr {$xl - 4.5}] [expr {$ytap - 1.5}] [expr {$xr + 4.5}] [expr {$ytop + 1.5}]
    }
    return [list $track $xl $xr $ytop]
}

# ------------------------------------------------------------------------------
# Control slices: input inverter, level shifter and steering pair
# ------------------------------------------------------------------------------

# device table: name kind w l
set devices {
    n1   {nfet_01v8      0.5  0.15}
    p1   {pfet_01v8      1    0.15}
    pn   {nfet_g5v0d10v5 2    0.5}
    pnb  {nfet_g5v0d10v5 2    0.5}
    lp   {pfet_g5v0d10v5 0.42 2}
    lpb  {pfet_g5v0d10v5 0.42 2}
    swn  {nfet_01v8      1    0.5}
    swp  {pfet_g5v0d10v5 1    0.5}
}

proc device_cell {kind w l} {
    global made
    if {![info exists made($kind/$w/$l)]} {
        set made($kind/$w/$l) [magic::gencell_makecell sky130::sky130_fd_pr__$kind w $w l $l nf 1 \
            guard 1 topc 1 botc 0 viagl 100 viagr 0 viagt 0 viagb 0 full_metal 1]
    }
    return $made($kind/$w/$l)
}

# Pin places of a generated device, relative to its centre. The offsets were
# read from the generator's output with topc 1 and botc 0, and must be read
# again if those options change.
proc device_pins {kind w l} {
    set w [expr {double($w)}]
    set l [expr {double($l)}]
    set p [string match p* $kind]
    set yc [expr {$p ? -0.18 : -0.155}]
    set ring [expr {$l / 2 + ([string match *g5v0* $kind] ? 0.815 : 0.715)}]
    return [dict create \
        s [list [expr {-$l / 2 - 0.145}] $yc] \
        d [list [expr {$l / 2 + 0.145}] $yc] \
        g [list 0 [expr {$yc + $w / 2 + ($p ? 0.32 : 0.275)}]] \
        b [list [expr {-$ring}] 0]]
}

# Slice rows: device, x, source, drain, gate, body. The nets common and a are
# bound per slice, the supplies, dump, x and the bus run on global tracks, and
# the rest are local to the slice.
set source_slice {
    n1   1.5   vss  c    in  vss
    p1   7.0   vdd  c    in  vdd
    pn   13.5  vss  hb   in  vss
    pnb  17.0  vss  h    c   vss
    lp   23.0  vdd3 hb   h   vdd3
    lpb  27.58 vdd3 h    hb  vdd3
    swp  31.41 common a  hb  vdd3
    swp  34.49 common dump h vdd3
}
set source_width 43.0
set source_cross {c h hb}

set sink_slice {
    n1   1.5   vss  c    in  vss
    p1   7.0   vdd  c    in  vdd
    swn  12.5  common a  in  vss
    swn  15.0  common dump c vss
}
set sink_width 21.0
set sink_cross {c}

# Draws one slice at x0 over a channel whose global tracks are in globals.
# bind maps the slice's own names to the cell's nets. Returns the upper
# track of the input.
proc draw_slice {rows cross x0 ylow yup ydev globals bind width casc_from} {
    global devices
    set locals_low {}
    set locals_up {in}
    set pins {}
    foreach {dev x s d g b} $rows {
        lassign [dict get $devices $dev] kind w l
        set cx [expr {$x0 + $x}]
        box values 0 0 0 0
        getcell [device_cell $kind $w $l] child 0 0 parent [um $cx] [um $ydev]
        set pinxy [device_pins $kind $w $l]
        foreach side {s d b g} net [list $s $d $b $g] {
            if {[dict exists $bind $net]} { set net [dict get $bind $net] }
            lassign [dict get $pinxy $side] px py
            lappend pins [list $side $net [expr {$cx + $px}] [expr {$ydev + $py}]]
            if {$side ne "g" && [lsearch $globals $net] >= 0} {
                lappend ::reach($net) [expr {$cx + $px}]
            }
            if {$side ne "g" && [lsearch $globals $net] < 0 && [lsearch $locals_low $net] < 0} {
                lappend locals_low $net
            }
            if {$side eq "g" && [lsearch $locals_up $net] < 0} {
                lappend locals_up $net
            }
        }
    }

    # track heights
    set n 0
    foreach net $globals { dict set low $net [expr {$ylow + $n}]; incr n }
    foreach net $locals_low { dict set low $net [expr {$ylow + $n}]; incr n }
    set n 0
    foreach net $locals_up { dict set up $net [expr {$yup + $n}]; incr n }

    # stubs from the pins to their tracks
    foreach pin $pins {
        lassign $pin side net px py
        set yt [expr {$side eq "g" ? [dict get $up $net] : [dict get $low $net]}]
        m1v $px $py $yt
        via1 $px $yt
    }

    # metal3 columns at the slice end: the array's cascode node, then nets on both sides
    set xc [expr {$x0 + $width - 1.0 - [llength $cross] * 1.0}]
    if {$casc_from ne ""} {
        set net [dict get $bind common]
        via2 $xc $casc_from
        via2 $xc [dict get $low $net]
        m3v $xc $casc_from [dict get $low $net]
        lappend spanlow($net) $xc
    }
    foreach net $cross {
        set xc [expr {$xc + 1.0}]
        via2 $xc [dict get $low $net]
        via2 $xc [dict get $up $net]
        m3v $xc [dict get $low $net] [dict get $up $net]
        lappend spanlow($net) $xc
        lappend spanup($net) $xc
    }

    # local tracks over the span of their pins
    foreach pin $pins {
        lassign $pin side net px py
        if {$side eq "g"} { lappend spanup($net) $px } elseif {[lsearch $globals $net] < 0} { lappend spanlow($net) $px }
    }
    foreach {arr tracks} [list spanlow $low spanup $up] {
        foreach net [array names $arr] {
            set xs [set ${arr}($net)]
            m2h [dict get $tracks $net] [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        }
    }
    return [dict get $up in]
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

proc pin {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

# ------------------------------------------------------------------------------
# Floorplan: sink array, sink slices, source array, source slices, bottom up
# ------------------------------------------------------------------------------

set global_n {vss vdd dump bus_n x}
set global_p {vss vdd vdd3 dump bus_p x}
set rails    {dump x vdd vss}

proc draw_block {kind y0} {
    global source_slice source_width source_cross sink_slice sink_width sink_cross
    global global_n global_p pitch rails
    lassign [draw_array $kind 0 $y0] track xl xr ytop
    set first [expr {$xl + $pitch}]
    if {$kind eq "p"} {
        set rows $source_slice; set width $source_width; set cross $source_cross
        set globals $global_p; set bus bus_p; set window phi_s1; set prefix src
    } else {
        set rows $sink_slice; set width $sink_width; set cross $sink_cross
        set globals $global_n; set bus bus_n; set window phi_s2; set prefix snk
    }
    set ylow [expr {$ytop + 10.0}]
    set ydev [expr {$ylow + [llength $globals] + 6 + 3.5}]
    set yup  [expr {$ydev + 3.5}]

    # slices end next to the rail columns, so x and dump stay short
    array unset ::reach
    set x0 [expr {$xr - 4.0 - 6 * $width}]
    set inputs {}
    foreach bit {4 3 2 1 0} {
        set bind [dict create common casc_${kind}$bit a $bus]
        set yin [draw_slice $rows $cross $x0 $ylow $yup $ydev $globals $bind $width [dict get $track $bit]]
        lappend inputs ${prefix}_b$bit $x0 $yin
        set x0 [expr {$x0 + $width}]
    }
    set bind [dict create common $bus a x]
    set yin [draw_slice $rows $cross $x0 $ylow $yup $ydev $globals $bind $width ""]
    set inputs [linsert $inputs 0 $window $x0 $yin]

    # global tracks from their first pin, to the rail columns where needed
    set n 0
    foreach net $globals {
        set y [expr {$ylow + $n}]
        dict set rail $net $y
        set x1 [expr {[lsearch $rails $net] >= 0 || $net eq "vdd3" ? $xr + 11.5 : [tcl::mathfunc::max {*}$::reach($net)] + 0.3}]
        m2h $y [expr {[tcl::mathfunc::min {*}$::reach($net)] - 0.3}] $x1
        incr n
    }

    # the right dummy's bar carries the array's supply up to its track
    set supply [expr {$kind eq "p" ? "vdd3" : "vss"}]
    m1v $xr [expr {$y0 + 0.35}] [dict get $rail $supply]
    via1 $xr [dict get $rail $supply]
    return [list $rail $inputs [dict get $track ref] $xl $xr]
}

lassign [draw_block n 0] rail_n inputs_n bias_n xl xr
lassign [draw_block p [expr {[lindex $rail_n end] + 40.0}]] rail_p inputs_p bias_p

# rail columns join the two blocks
set xc [expr {$xr + 6.0}]
foreach net $rails {
    via2 $xc [dict get $rail_n $net]
    via2 $xc [dict get $rail_p $net]
    m3v $xc [dict get $rail_n $net] [dict get $rail_p $net]
    set xc [expr {$xc + 1.5}]
}

# ports in the order of the subcircuit
set xport [expr {$xr + 11.0}]
pin vdd    metal2 $xport [dict get $rail_p vdd]
pin vdd3   metal2 $xport [dict get $rail_p vdd3]
pin vss    metal2 $xport [dict get $rail_p vss]
pin x      metal2 $xport [dict get $rail_p x]
pin dump   metal2 $xport [dict get $rail_p dump]
foreach {name x y} $inputs_p { pin $name metal2 [expr {$x + 1.5}] $y }
foreach {name x y} $inputs_n { pin $name metal2 [expr {$x + 1.5}] $y }
pin ib_src metal2 [expr {$xl + 2.0}] $bias_p
pin ib_snk metal2 [expr {$xl + 2.0}] $bias_n

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
puts "fscv_dac bbox (internal units): [box values]"
file mkdir [file dirname $gds_out]
gds write $gds_out
quit -noprompt
