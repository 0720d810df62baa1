fscv integrator and counter amplifier loop stability under real loads
* ==============================================================================
* stability.spice  integrator and counter-amplifier phase margins
* ==============================================================================
.include $ROOT/benches/electrode.spice

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
vdd         vdd      0        {vdd}
vvcm        vcm      0        dc {7*vdd/9} ac 1
vvcm_ref    vcm_ref  0        {7*vdd/9}
vvth        vth      0        {vdd/2}
vhold       hold     0        0
i_bias      0        ibias    1u

* ------------------------------------------------------------------------------
* Integrator under its loads
* ------------------------------------------------------------------------------
xdut        vdd 0 x vcm vth out hold ibias fscv_int
xelectrode  x re ce fscv_electrode
c_dac       x        0        1p
c_cmp       out      0        20f

* Counter amplifier held ideal, so the solution node stays at VCM.
e_ca        ce       0        vcm_ref  re       1e5

* DAC at code 13 and the nominal Isub drawn from X, both noiseless.
i_dac       0        x        1.04u
i_sub       x        0        1.04u

* The inductor closes the DC loop and is open above a few hertz. The source
* adds VCM - Vth, so out settles at Vth as in a balanced conversion.
l_return    out      ret      1g
e_return    x        ret      vcm_ref  vth      1

* ------------------------------------------------------------------------------
* Transconductance copy: X driven, out held at Vth
* ------------------------------------------------------------------------------
vdd_gm      vdd_gm   0        {vdd}
i_bias_gm   0        ibias_gm 1u
xgm         vdd_gm 0 x_gm vcm_ref vth out_gm hold ibias_gm fscv_int
vx_gm       x_gm     0        dc {7*vdd/9} ac 1
vout_gm     out_gm   0        {vdd/2}

.param shift_mid  = -0.3
.param shift_low  = -1.0
.param shift_high = 0.4

* ------------------------------------------------------------------------------
* One potentiostat loop
* ------------------------------------------------------------------------------
* The loop is cut between the amplifier output (amp) and the counter electrode
* (load). Every cut is built twice, once with a voltage and once with a current
* injected, so both of Tian's runs come out of one AC analysis.
.subckt ca_path vdd3 setpoint wev amp load
r_set   setpoint vset  1k  noisy=0
c_re    re       0     6p
i_bias  ibias    0     1u
xdut    vdd3 0 vset re amp ibias fscv_ca
xcell   wev re load fscv_electrode
.ends

vdd3  vdd3  0  {vdd3}
vwe   wev   0  {7*vdd/9}

* ------------------------------------------------------------------------------
* Setpoints
* ------------------------------------------------------------------------------
vset_mid    sp_mid    0  {7*vdd/9+shift_mid}
vset_low    sp_low    0  {7*vdd/9+shift_low}
vset_high   sp_high   0  {7*vdd/9+shift_high}
vset_noise  sp_noise  0  dc {7*vdd/9+shift_mid} ac 1

* ------------------------------------------------------------------------------
* Cut loops
* ------------------------------------------------------------------------------
xv_mid     vdd3 sp_mid   wev v_mid_amp   v_mid_load   ca_path
vinj_mid   v_mid_load    v_mid_amp   dc 0 ac 1
xi_mid     vdd3 sp_mid   wev i_mid_amp   i_mid_load   ca_path
vsns_mid   i_mid_amp     i_mid_load  dc 0
iinj_mid   0             i_mid_amp   dc 0 ac 1

xv_low     vdd3 sp_low   wev v_low_amp   v_low_load   ca_path
vinj_low   v_low_load    v_low_amp   dc 0 ac 1
xi_low     vdd3 sp_low   wev i_low_amp   i_low_load   ca_path
vsns_low   i_low_amp     i_low_load  dc 0
iinj_low   0             i_low_amp   dc 0 ac 1

xv_high    vdd3 sp_high  wev v_high_amp  v_high_load  ca_path
vinj_high  v_high_load   v_high_amp  dc 0 ac 1
xi_high    vdd3 sp_high  wev i_high_amp  i_high_load  ca_path
vsns_high  i_high_amp    i_high_load dc 0
iinj_high  0             i_high_amp  dc 0 ac 1

* closed loop for the noise run
xn_mid     vdd3 sp_noise wev n_mid_ce    n_mid_ce     ca_path

.control
set num_threads=1

* counter amplifier input noise, ahead of the save list
noise v(xn_mid.re) vset_noise lin 1 1k 1k
let noise_nv = 1e9*inoise_spectrum
set ca_noise = "$&noise_nv"

save x out vcm vth i(vout_gm)
+ v(v_mid_amp) v(v_mid_load) i(vsns_mid) v(v_low_amp) v(v_low_load) i(vsns_low)
+ v(v_high_amp) v(v_high_load) i(vsns_high) v(xv_mid.re) v(xv_mid.vset)
+ v(xv_low.re) v(xv_low.vset) v(xv_high.re) v(xv_high.vset)

* operating point: X within 1 mV of VCM, out within 50 mV of Vth, RE on vset
op
let x_err_mv   = 1000*(v(x) - v(vcm))
let out_err_mv = 1000*(v(out) - v(vth))
let re_err_mv  = 1000*max(abs(v(xv_mid.re) - v(xv_mid.vset)), max(abs(v(xv_low.re) - v(xv_low.vset)), abs(v(xv_high.re) - v(xv_high.vset))))
print x_err_mv out_err_mv re_err_mv
if abs(x_err_mv) > 1
  echo "error: X is off VCM at the operating point"
  quit 1
end
if abs(out_err_mv) > 50
  echo "error: out is off Vth at the operating point"
  quit 1
end
if re_err_mv > 10
  echo "error: RE is off vset at the operating point"
  quit 1
end

ac dec 20 0.01 1g

* integrator loop from the closed-loop follower response
let h = v(x)/v(vcm)
let t_int = h/(1 - h)
let mag_int = db(t_int)
let phase_int = 180/pi*cph(t_int)
let gm = mag(i(vout_gm))
meas ac int_ugf_hz when mag_int=0 fall=last
meas ac ph_int find phase_int when mag_int=0 fall=last
meas ac gm_1k find gm at=1e3

* counter amplifier loops, Tian's two injections
let tv_mid  = -v(v_mid_amp)/v(v_mid_load)
let ti_mid  = (1 - i(vsns_mid))/i(vsns_mid)
let t_mid   = (tv_mid*ti_mid - 1)/(tv_mid + ti_mid + 2)
let tv_low  = -v(v_low_amp)/v(v_low_load)
let ti_low  = (1 - i(vsns_low))/i(vsns_low)
let t_low   = (tv_low*ti_low - 1)/(tv_low + ti_low + 2)
let tv_high = -v(v_high_amp)/v(v_high_load)
let ti_high = (1 - i(vsns_high))/i(vsns_high)
let t_high  = (tv_high*ti_high - 1)/(tv_high + ti_high + 2)
let mag_mid    = db(t_mid)
let mag_low    = db(t_low)
let mag_high   = db(t_high)
let phase_mid  = 180/pi*cph(t_mid)
let phase_low  = 180/pi*cph(t_low)
let phase_high = 180/pi*cph(t_high)
meas ac ca_ugf_hz when mag_mid=0  fall=1
meas ac ph_mid    find phase_mid  when mag_mid=0  fall=1
meas ac ph_low    find phase_low  when mag_low=0  fall=1
meas ac ph_high   find phase_high when mag_high=0 fall=1

let int_pm_deg     = 180 + ph_int
let gm_x_ms        = 1e3*gm_1k
let ca_pm_mid_deg  = 180 + ph_mid
let ca_pm_low_deg  = 180 + ph_low
let ca_pm_high_deg = 180 + ph_high
let ca_pm_deg      = min(ca_pm_mid_deg, min(ca_pm_low_deg, ca_pm_high_deg))
let ca_noise_nv    = $ca_noise
print int_pm_deg int_ugf_hz gm_x_ms
print ca_pm_deg ca_pm_mid_deg ca_pm_low_deg ca_pm_high_deg ca_ugf_hz ca_noise_nv
rusage time
.endc
.end
