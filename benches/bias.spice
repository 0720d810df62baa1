fscv_bias operating point, references and dump node
* ==============================================================================
* bias.spice  divider outputs, dump node and de-integration currents
* ==============================================================================
vdd   vdd  0 {vdd}
vdd3  vdd3 0 {vdd3}
vss   vss  0 0
iref  vdd  iref 1u
rref  iref 0 5g
cref  iref 0 1p

* X held at VCM, the blocks' bias pins at their usual voltages
ex    x    0 vcm 0 1
vint  ib_int     0 0.62
vca   ib_ca      0 2.2
vdsrc ib_dac_src 0 1.8
vdsnk ib_dac_snk 0 0.74

* net DAC current into the dump node
idump 0 dump dc 0

vsrc   ref_src_on 0 0
vsnk   ref_snk_on 0 0
vcrs   coarse     0 0

xdut vdd vdd3 vss iref vcm vth dump x ref_src_on ref_snk_on coarse
+ ib_int ib_ca ib_dac_src ib_dac_snk fscv_bias

.control
set num_threads=1

op
let vcm_err_mv  = 1000*(v(vcm) - 7/9*v(vdd))
let vth_err_mv  = 1000*(v(vth) - v(vdd)/2)
let dump_vcm_mv = 1000*(v(dump) - v(vcm))
let i_int_ua    = 1e6*i(vint)
let i_ca_ua     = -1e6*i(vca)
let i_dsrc_ua   = -1e6*i(vdsrc)
let i_dsnk_ua   = 1e6*i(vdsnk)
let idd_ua      = -1e6*(i(vdd) + i(vdd3)) - i_int_ua - i_dsnk_ua
let i_off_na    = 1e9*i(ex)
print vcm_err_mv vth_err_mv dump_vcm_mv i_int_ua i_ca_ua i_dsrc_ua i_dsnk_ua idd_ua i_off_na

* dump under +-2.5 uA of DAC current
alter idump dc = 2.5u
op
let dump_in_mv = 1000*(v(dump) - v(vcm))
print dump_in_mv
alter idump dc = -2.5u
op
let dump_out_mv = 1000*(v(dump) - v(vcm))
print dump_out_mv
alter idump dc = 0

* de-integration currents into X, ppm of 80 nA and 350 nA
alter vsnk dc = 1.8
op
let snk_fine_ppm = 1e6*(-i(ex)/80n - 1)
print snk_fine_ppm
alter vcrs dc = 1.8
op
let snk_coarse_ppm = 1e6*(-i(ex)/350n - 1)
print snk_coarse_ppm
alter vsnk dc = 0
alter vsrc dc = 1.8
op
let src_coarse_ppm = 1e6*(i(ex)/350n - 1)
print src_coarse_ppm
alter vcrs dc = 0
op
let src_fine_ppm = 1e6*(i(ex)/80n - 1)
print src_fine_ppm
rusage time
.endc
.end
