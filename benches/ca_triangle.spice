fscv_ca over one 400 V/s scan triangle
* ==============================================================================
* ca_triangle.spice  counter amplifier over one scan triangle
* ==============================================================================
.include $ROOT/benches/electrode.spice

.param vcm      = {7/9*vdd}
.param vtri_lo  = -0.4
.param vtri_hi  = 1.0
.param t_vertex = 3.5m
.param t_end    = 7m

* ------------------------------------------------------------------------------
* Supplies, bias and setpoint
* ------------------------------------------------------------------------------
vdd3      vdd3      0  {vdd3}
vwe       wev       0  {vcm}
i_bias    ibias     0  1u

* vset = vcm - vtri, vtri from -0.4 V to +1.0 V and back at 400 V/s
vset_src  setpoint  0  pwl(0 {vcm-vtri_lo} {t_vertex} {vcm-vtri_hi} {t_end} {vcm-vtri_lo})
r_set     setpoint  vset  1k

* ------------------------------------------------------------------------------
* Amplifier and electrode
* ------------------------------------------------------------------------------
c_re      re  0  6p
xdut      vdd3 0 vset re ce ibias fscv_ca
xcell     wev re ce fscv_electrode

.control
set num_threads=1
save v(ce) v(re) v(vset) i(vdd3)
tran 1u 7m 0 2u

let re_err = abs(v(re) - v(vset))
let supply = -i(vdd3)
meas tran ce_low     min v(ce)
meas tran ce_high    max v(ce)
* The first 20 us after the vertex are the loop settling to the reversed
* electrode current, so they are left out of the tracking error.
meas tran err_before max re_err from=3.25m to=3.5m
meas tran err_after  max re_err from=3.52m to=3.75m
meas tran idd_mean   avg supply from=0 to=7m

* figures
let ce_min_v      = ce_low
let ce_max_v      = ce_high
let re_err_max_mv = 1000*max(err_before, err_after)
let ca_idd_ua     = 1e6*idd_mean
print ce_min_v ce_max_v re_err_max_mv ca_idd_ua
rusage time
.endc
.end
