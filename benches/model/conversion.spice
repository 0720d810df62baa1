fscv whole channel, fine range, both DAC arrays on X, for the model comparison
* ==============================================================================
* conversion.spice  transistor conversion that the model is compared with
* ==============================================================================
* As benches/dc_fine.spice, with both windows on. The source array at code_ox
* and the sink array at code_red are steered to X together, and the bench
* draws the ideal net background from WE, so that every static error of the
* bits in use lands in the codes. tools/model_bench.tcl writes the includes.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param coarse   = 0
.param iin      = 20n
.param code_ox  = 21
.param code_red = 10
.param ida      = 0
.param tclk     = 390.625n
.param trst     = {32*tclk}
* fscv_ctrl starts the first frame after a hold SETTLE_COARSE (40) or
* SETTLE_FINE (104) cycles after the boundary
.param settle   = {coarse > 0.5 ? 40 : 104}
.param tstart   = {(trst/tclk + 2.5 + settle)*tclk}
.param fs       = 40n
.param lsb      = {80n/512}
.param nfr      = 512
.param nfrm     = 3
.param tend     = {tstart + nfrm*nfr*tclk + tclk}
.param rip1     = 0
.param rip2     = 0
.param trip     = 1
.include $ROOT/benches/fixture.spice
* the simulator settings of benches/dc_fine.spice, for the same reasons
.options klu rshunt=1e15 reltol=2e-3
.tran 50n {tend} 0 20n

* background of the net DAC code drawn from WE, no triangle
ibg   we 0 {(code_ox - code_red)*80n}
vtri  vtri    0 0
vcrs  coarse  0 0
vwox  win_ox  0 {vdd}
vwrd  win_red 0 {vdd}
vco4  cox4 0 {vdd*(floor(code_ox/16) - 2*floor(code_ox/32))}
vco3  cox3 0 {vdd*(floor(code_ox/8) - 2*floor(code_ox/16))}
vco2  cox2 0 {vdd*(floor(code_ox/4) - 2*floor(code_ox/8))}
vco1  cox1 0 {vdd*(floor(code_ox/2) - 2*floor(code_ox/4))}
vco0  cox0 0 {vdd*(code_ox - 2*floor(code_ox/2))}
vcr4  crd4 0 {vdd*(floor(code_red/16) - 2*floor(code_red/32))}
vcr3  crd3 0 {vdd*(floor(code_red/8) - 2*floor(code_red/16))}
vcr2  crd2 0 {vdd*(floor(code_red/4) - 2*floor(code_red/8))}
vcr1  crd1 0 {vdd*(floor(code_red/2) - 2*floor(code_red/4))}
vcr0  crd0 0 {vdd*(code_red - 2*floor(code_red/2))}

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
save vdd_s hold valid ovr d8 d7 d6 d5 d4 d3 d2 d1 d0 p_t0 p_nfr p_lsb p_fs p_iin p_ida p_nfm we clk xchan.cmp xchan.xafe.plate xchan.xafe.vth xel.s_we vtri p_cint p_cx p_cdl
run

let cmp = v(xchan.cmp)
let inp = v(xchan.xafe.plate)
let vth = v(xchan.xafe.vth)
let xdl = v(we) - v(xel.s_we) - v(vtri)
set wr_singlescale
set wr_vecnames
wrdata frames.txt vdd_s hold valid ovr d8 d7 d6 d5 d4 d3 d2 d1 d0 p_t0 p_nfr p_lsb p_fs p_iin p_ida p_nfm inp vth we xdl p_cint p_cx p_cdl
wrdata decisions.txt vdd_s p_t0 clk cmp inp vth
rusage time
.endc
.end
