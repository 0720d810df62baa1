fscv whole channel, scan with background subtraction and a dopamine step
* ==============================================================================
* scan.spice  dopamine step read as a code difference during a scan
* ==============================================================================
* Fine: 200 V/s, code 6, 5 nA step. Coarse: 400 V/s, code 12, 50 nA step.
* window = 0 scans the oxidation window (source array, rising ramp), window = 1
* the reduction window (sink array, falling ramp, the step into WE). Starts in
* hold on the ramp, converts a discarded frame, a frame without and a frame
* with the step, and fails on ovr.
.param coarse = 0
.param window = 0
.param iin    = 0
.param tclk   = 390.625n
* The hold before release settles the initial state only; the wait before
* the first frame settles the background. 128 cycles here read the same
* corrected frames within 0.15 LSB.
.param trst   = {32*tclk}
.param rip1   = 0
.param rip2   = 0
.param trip   = 1
.param rate   = {coarse > 0.5 ? 400 : 200}
.param ida    = {(1 - 2*window)*(coarse > 0.5 ? 50n : 5n)}
.param lsb    = {coarse > 0.5 ? 350n/256 : 80n/512}
.param fs     = {coarse > 0.5 ? 175n : 40n}
.param nfr    = {coarse > 0.5 ? 256 : 512}
* fscv_ctrl starts the first frame after a hold SETTLE_COARSE (40) or
* SETTLE_FINE (104) cycles after the boundary
.param settle = {coarse > 0.5 ? 40 : 104}
.param tstart = {(trst/tclk + 2.5 + settle)*tclk}
.param tda    = {tstart + 2*nfr*tclk}
.param tend   = {tstart + 3*nfr*tclk + tclk}
.include $ROOT/benches/fixture.spice
* A step of 50 ns into the clock's rising edge let the regenerated latch flip
* in the next step (cmp_flips); 20 ns steps keep it in its state. KLU leaves
* the time steps as they are and cuts the time per step by about a seventh.
* With the DAC's extraction KLU found a singular matrix at a device's body
* node; 1e15 Ohm on every node cures it and leaks 1 fA at X. reltol = 2e-3
* cuts a run by about an eighth and moves no corrected frame code by more
* than 0.02 LSB against the default 1e-3.
.options klu rshunt=1e15 reltol=2e-3
.tran 50n {tend} 0 20n

* triangle on its rising (or falling) ramp, 0.2 V at the start
vtri  vtri 0 pwl(0 0.2 {tend} {0.2 + (1 - 2*window)*rate*tend})

* range, window and code 6 (fine) or 12 (coarse)
vcrs  coarse  0 {coarse*vdd}
vwox  win_ox  0 {(1 - window)*vdd}
vwrd  win_red 0 {window*vdd}
vco4  cox4 0 0
vco3  cox3 0 {coarse*vdd}
vco2  cox2 0 {vdd}
vco1  cox1 0 {(1 - coarse)*vdd}
vco0  cox0 0 0
vcr4  crd4 0 0
vcr3  crd3 0 {coarse*vdd}
vcr2  crd2 0 {vdd}
vcr1  crd1 0 {(1 - coarse)*vdd}
vcr0  crd0 0 0

* dopamine current from the third frame on: oxidation out of WE, reduction in
ida   we 0 pwl(0 0 {tda} 0 {tda + 1n} {ida})


* figures the decoder needs
vp_t0  p_t0  0 {tstart}
vp_nfr p_nfr 0 {nfr}
vp_lsb p_lsb 0 {lsb}
vp_fs  p_fs  0 {fs}
vp_iin p_iin 0 {iin}
vp_ida p_ida 0 {ida}

.control
set num_threads=1
* XSPICE sets trtol to 1, and it stays there: with xtrtol = 7 the comparator's
* latch flipped inside one time step and fine frames read their sign wrong.
save vdd_s hold valid ovr d8 d7 d6 d5 d4 d3 d2 d1 d0 p_t0 p_nfr p_lsb p_fs p_iin p_ida we vcm vrail1#branch vrail2#branch clk xchan.cmp xchan.xafe.out xchan.xafe.plate xchan.xafe.vth xel.s_we vtri p_cint p_cx p_cdl
run

* frame codes and the charge state at the frame boundaries are decoded by
* tools/frames.tcl from this table. xdl is the double layer less the
* triangle, which stays constant once the electrode has settled.
let cmp = v(xchan.cmp)
let inp = v(xchan.xafe.plate)
let vth = v(xchan.xafe.vth)
let xdl = v(we) - v(xel.s_we) - v(vtri)
set wr_singlescale
set wr_vecnames
wrdata frames.txt vdd_s hold valid ovr d8 d7 d6 d5 d4 d3 d2 d1 d0 p_t0 p_nfr p_lsb p_fs p_iin p_ida inp vth we xdl p_cint p_cx p_cdl

* comparator decisions are checked by tools/decisions.tcl from this table
wrdata decisions.txt vdd_s p_t0 clk cmp inp vth

let tclk = 390.625e-9
let t0   = v(p_t0)[0]
let nfr  = v(p_nfr)[0]
let ta = t0 + 32*tclk
let tb = t0 + nfr*tclk
let te = t0 + 3*nfr*tclk
meas tran x_min   min v(we) from=$&ta to=$&te
meas tran x_max   max v(we) from=$&ta to=$&te
meas tran vcm_avg avg v(vcm) from=$&ta to=$&te
meas tran i_vdd   avg vrail1#branch from=$&tb to=$&te
meas tran i_vdd3  avg vrail2#branch from=$&tb to=$&te
let x_vcm_max_mv = 1000*max(abs(x_max - vcm_avg), abs(x_min - vcm_avg))
let supply_ua    = -1e6*(i_vdd + i_vdd3)
print x_vcm_max_mv supply_ua
rusage time
.endc
.end
