fscv whole channel, fine range, DC input at DAC code zero
* ==============================================================================
* dc_fine.spice  fine-range DC reading of the whole channel
* ==============================================================================
* Starts in hold with the input flowing, converts a discarded frame and reads
* the second one, which is the first with valid high. With a background (code
* above zero) a third frame is converted, so that the first valid frame can be
* compared with a settled one.
.param coarse = 0
.param iin    = 10n
.param code   = 0
.param ida    = 0
.param tclk   = 390.625n
* Without a background the electrode settles in a few of its 12.5 us time
* constants, so the hold before release is 32 cycles at code zero.
.param trst   = {code > 0 ? 128*tclk : 32*tclk}
* fscv_ctrl starts the first frame after a hold SETTLE_COARSE (40) or
* SETTLE_FINE (104) cycles after the boundary
.param settle = {coarse > 0.5 ? 40 : 104}
.param tstart = {(trst/tclk + 2.5 + settle)*tclk}
.param fs     = {coarse > 0.5 ? 175n : 40n}
.param lsb    = {coarse > 0.5 ? 350n/256 : 80n/512}
.param nfr    = {coarse > 0.5 ? 256 : 512}
.param nfrm   = {code > 0 ? 3 : 2}
.param tend   = {tstart + nfrm*nfr*tclk + tclk}
.param rip1   = 0
.param rip2   = 0
.param trip   = 1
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

* fine range, window on at code_ox, no triangle; a background of code x 80 nA
* is drawn from WE so that the residual is iin
ibg   we 0 {code*80n}
vtri  vtri    0 0
vcrs  coarse  0 0
vwox  win_ox  0 {vdd}
vwrd  win_red 0 0
vco4  cox4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vco3  cox3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vco2  cox2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vco1  cox1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vco0  cox0 0 {vdd*(code - 2*floor(code/2))}
vcr4  crd4 0 0
vcr3  crd3 0 0
vcr2  crd2 0 0
vcr1  crd1 0 0
vcr0  crd0 0 0

* figures the decoder needs
vp_t0  p_t0  0 {tstart}
vp_nfr p_nfr 0 {nfr}
vp_lsb p_lsb 0 {lsb}
vp_fs  p_fs  0 {fs}
vp_iin p_iin 0 {iin}
vp_ida p_ida 0 {ida}
vp_nfm p_nfm 0 {nfrm}

.control
set num_threads=1
* XSPICE sets trtol to 1, and it stays there: with xtrtol = 7 the comparator's
* latch flipped inside one time step and fine frames read their sign wrong.
save vdd_s hold valid ovr d8 d7 d6 d5 d4 d3 d2 d1 d0 p_t0 p_nfr p_lsb p_fs p_iin p_ida p_nfm we vcm vrail1#branch vrail2#branch clk xchan.cmp xchan.xafe.out xchan.xafe.plate xchan.xafe.vth xel.s_we vtri p_cint p_cx p_cdl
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
wrdata frames.txt vdd_s hold valid ovr d8 d7 d6 d5 d4 d3 d2 d1 d0 p_t0 p_nfr p_lsb p_fs p_iin p_ida p_nfm inp vth we xdl p_cint p_cx p_cdl

* comparator decisions are checked by tools/decisions.tcl from this table
wrdata decisions.txt vdd_s p_t0 clk cmp inp vth

let tclk = 390.625e-9
let t0   = v(p_t0)[0]
let nfr  = v(p_nfr)[0]
let ta = t0 + 40*tclk
let tb = t0 + nfr*tclk
let te = t0 + 2*nfr*tclk
let tr = t0 + nfr*tclk/4
meas tran x_rel   find v(we) at=$&tr
meas tran vcm_rel find v(vcm) at=$&tr
meas tran x_min   min v(we) from=$&ta to=$&te
meas tran x_max   max v(we) from=$&ta to=$&te
meas tran vcm_avg avg v(vcm) from=$&ta to=$&te
meas tran out_min min v(xchan.xafe.out) from=$&ta to=$&te
meas tran out_max max v(xchan.xafe.out) from=$&ta to=$&te
meas tran i_vdd   avg vrail1#branch from=$&tb to=$&te
meas tran i_vdd3  avg vrail2#branch from=$&tb to=$&te
let x_vcm_max_mv = 1000*max(abs(x_max - vcm_avg), abs(x_min - vcm_avg))
let supply_ua    = -1e6*(i_vdd + i_vdd3)
let x_release_mv = 1000*(x_rel - vcm_rel)
print x_vcm_max_mv x_release_mv out_min out_max supply_ua
rusage time
.endc
.end
