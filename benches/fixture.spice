* ==============================================================================
* fixture.spice  whole-channel testbench: supplies, clock, electrode
* ==============================================================================
* Bench only. The deck defines the parameters iin, tclk, trst, rip1, rip2 and
* trip and the nodes vtri, coarse, win_ox, win_red, cox4..cox0 and crd4..crd0.
.include $ROOT/benches/electrode.spice
.include $ROOT/benches/channel.spice
.include $ROOT/cells/fscv_afe.spice

* supplies and reference current behind 5 GOhm and 1 pF
vdd_s  vdd_s  0 {vdd}
vdd3_s vdd3_s 0 {vdd3}

* rail squares of rip1 (vdd) and rip2 (vdd3) peak to peak from trip on
vrail1  vdd    vdd_r1 pulse(0 {rip1} {trip} 5n 5n {0.5u-5n} 1u)
vrail1m vdd_r1 vdd_s  pwl(0 0 {trip} 0 {trip+5n} {-rip1/2})
vrail2  vdd3   vdd_r2 pulse(0 {rip2} {trip} 5n 5n {0.5u-5n} 1u)
vrail2m vdd_r2 vdd3_s pwl(0 0 {trip} 0 {trip+5n} {-rip2/2})
vss   vss   0 0
iref  vdd   iref 1u
rref  iref  0 5g
cref  iref  0 1p

* clock through 100 Ohm with 1 ns edges, reset released at trst
vclk  clk_s 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
rclk  clk_s clk 100
vrst  rst_n 0 pwl(0 {vdd} 1n {vdd} 2n 0 {trst} 0 {trst+1n} {vdd})

* electrode, setpoint vcm - vtri through 1 kOhm, test current into WE
.param cdl = 2.5n
xel   we re ce fscv_electrode cdl={cdl}
eset  vset_s 0 vcm vtri 1
rset  vset_s vset 1k noisy=0
iin   0 we {iin}

xchan vdd vdd3 vss we re ce vset vcm iref clk rst_n coarse win_ox win_red
+     cox4 cox3 cox2 cox1 cox0 crd4 crd3 crd2 crd1 crd0
+     valid ovr d8 d7 d6 d5 d4 d3 d2 d1 d0 hold fscv_channel

* capacitances that hold the charge state, for tools/frames.tcl: Cint is four
* 49.85 um MIM units of fscv_int and X carries eight more, at this corner's
* capacitance per area and perimeter
.param cunit = {49.85*49.85*camimc + 4*49.85*cpmimc}
vp_cint p_cint 0 {4*cunit}
vp_cx   p_cx   0 {8*cunit}
vp_cdl  p_cdl  0 {cdl}

.ic v(we)={7*vdd/9} v(xchan.xafe.plate)={vdd/2} v(xchan.xafe.out)={vdd/2}
