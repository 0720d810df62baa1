fscv integrator and counter amplifier loops closed together through the electrode
* ==============================================================================
* stability.spice  both loop margins, both loops on transistors
* ==============================================================================
.include $ROOT/benches/electrode.spice

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
vdd         vdd       0  {vdd}
vdd3        vdd3      0  {vdd3}
vvcm        vcm       0  {7*vdd/9}
vvcm_ac     vcm_ac    0  dc {7*vdd/9} ac 1
vvth        vth       0  {vdd/2}

.param shift_mid  = -0.3
.param shift_low  = -1.0
.param shift_high = 0.4

vset_mid    sp_mid    0  {7*vdd/9+shift_mid}
vset_low    sp_low    0  {7*vdd/9+shift_low}
vset_high   sp_high   0  {7*vdd/9+shift_high}
vset_noise  sp_noise  0  dc {7*vdd/9+shift_mid} ac 1

* ------------------------------------------------------------------------------
* Both loops around one electrode
* ------------------------------------------------------------------------------
* The counter amplifier's output pin (amp) and the counter electrode (load) are
* separate ports, so that its loop can be cut there. Bias currents are ideal.
.subckt loops vdd vdd3 vcm_in vcm vth setpoint x out re amp load
xint      vdd 0 x vcm_in vth out plate 0 ib_int fscv_int
i_int     0         ib_int    1u
* the comparator itself on the plate, clock held high (reset), about 160 fF
xcmp      vdd 0 plate vth vdd cmp_q fscv_cmp

* DAC at code 13 and the nominal Isub drawn from X, both noiseless
c_dac     x         0         1p
i_dac     0         x         1.04u
i_sub     x         0         1.04u

* The inductor closes the DC loop and is open above a few hertz. The source
* adds VCM - Vth, so out settles at Vth as in a balanced conversion.
l_return  out       ret       1g
e_return  x         ret       vcm       vth       1

r_set     setpoint  vset      1k        noisy=0
c_re      re        0         6p
i_ca      ib_ca     0         1u
xca       vdd3 0 vset re amp ib_ca fscv_ca

xcell     x re load fscv_electrode
.ends

* ------------------------------------------------------------------------------
* Counter amplifier loop, cut at CE
* ------------------------------------------------------------------------------
* Tian's two injections, each in a copy of its own, so both come out of one
* AC analysis.
xca_v_mid   vdd vdd3 vcm vcm vth sp_mid  cv_mid_x  cv_mid_out  cv_mid_re  cv_mid_amp  cv_mid_load  loops
vinj_mid    cv_mid_load  cv_mid_amp   dc 0 ac 1
xca_i_mid   vdd vdd3 vcm vcm vth sp_mid  ci_mid_x  ci_mid_out  ci_mid_re  ci_mid_amp  ci_mid_load  loops
vsns_mid    ci_mid_amp   ci_mid_load  dc 0
iinj_mid    0            ci_mid_amp   dc 0 ac 1

xca_v_low   vdd vdd3 vcm vcm vth sp_low  cv_low_x  cv_low_out  cv_low_re  cv_low_amp  cv_low_load  loops
vinj_low    cv_low_load  cv_low_amp   dc 0 ac 1
xca_i_low   vdd vdd3 vcm vcm vth sp_low  ci_low_x  ci_low_out  ci_low_re  ci_low_amp  ci_low_load  loops
vsns_low    ci_low_amp   ci_low_load  dc 0
iinj_low    0            ci_low_amp   dc 0 ac 1

xca_v_high  vdd vdd3 vcm vcm vth sp_high cv_high_x cv_high_out cv_high_re cv_high_amp cv_high_load loops
vinj_high   cv_high_load cv_high_amp  dc 0 ac 1
xca_i_high  vdd vdd3 vcm vcm vth sp_high ci_high_x ci_high_out ci_high_re ci_high_amp ci_high_load loops
vsns_high   ci_high_amp  ci_high_load dc 0
iinj_high   0            ci_high_amp  dc 0 ac 1

* ------------------------------------------------------------------------------
* Integrator loop, current injected at X and at out
* ------------------------------------------------------------------------------
* Cint sits inside fscv_int, so its loop has no branch that a bench can cut.
* The two injections give the closed-loop impedances between X and out, and
* the loop gain is taken as the return ratio of their non-reciprocal part,
* which the bench attributes to the path from X to out.
xint_x_mid  vdd vdd3 vcm vcm vth sp_mid  ix_mid_x  ix_mid_out  ix_mid_re  ix_mid_ce   ix_mid_ce    loops
iinx_mid    0            ix_mid_x     dc 0 ac 1
xint_o_mid  vdd vdd3 vcm vcm vth sp_mid  io_mid_x  io_mid_out  io_mid_re  io_mid_ce   io_mid_ce    loops
iino_mid    0            io_mid_out   dc 0 ac 1

xint_x_low  vdd vdd3 vcm vcm vth sp_low  ix_low_x  ix_low_out  ix_low_re  ix_low_ce   ix_low_ce    loops
iinx_low    0            ix_low_x     dc 0 ac 1
xint_o_low  vdd vdd3 vcm vcm vth sp_low  io_low_x  io_low_out  io_low_re  io_low_ce   io_low_ce    loops
iino_low    0            io_low_out   dc 0 ac 1

xint_x_high vdd vdd3 vcm vcm vth sp_high ix_high_x ix_high_out ix_high_re ix_high_ce  ix_high_ce   loops
iinx_high   0            ix_high_x    dc 0 ac 1
xint_o_high vdd vdd3 vcm vcm vth sp_high io_high_x io_high_out io_high_re io_high_ce  io_high_ce   loops
iino_high   0            io_high_out  dc 0 ac 1

* follower response from VCM, the earlier estimate, for comparison
xfollow     vdd vdd3 vcm_ac vcm vth sp_mid fl_x  fl_out      fl_re      fl_ce       fl_ce        loops

* closed loops for the counter amplifier's noise
xnoise      vdd vdd3 vcm vcm vth sp_noise nz_x nz_out      nz_re      nz_ce       nz_ce        loops

* ------------------------------------------------------------------------------
* Transconductance copy: X driven, out held at Vth
* ------------------------------------------------------------------------------
i_bias_gm   0         ibias_gm  1u
xgm         vdd 0 x_gm vcm vth out_gm plate_gm 0 ibias_gm fscv_int
vx_gm       x_gm      0         dc {7*vdd/9} ac 1
vout_gm     out_gm    0         {vdd/2}

.control
set num_threads=1

* counter amplifier input noise, ahead of the save list
noise v(nz_re) vset_noise lin 1 1k 1k
let noise_nv = 1e9*inoise_spectrum
set ca_noise = "$&noise_nv"

save vcm vcm_ac vth sp_mid sp_low sp_high i(vout_gm) fl_x
+ cv_mid_amp cv_mid_load i(vsns_mid) cv_low_amp cv_low_load i(vsns_low)
+ cv_high_amp cv_high_load i(vsns_high)
+ ix_mid_x ix_mid_out io_mid_x io_mid_out ix_low_x ix_low_out io_low_x io_low_out
+ ix_high_x ix_high_out io_high_x io_high_out
+ cv_mid_re cv_low_re cv_high_re

* operating point: X within 1 mV of VCM, out within 50 mV of Vth, RE on the setpoint
op
let x_err_mv   = 1000*max(max(abs(v(ix_mid_x) - v(vcm)), abs(v(ix_low_x) - v(vcm))), abs(v(ix_high_x) - v(vcm)))
let out_err_mv = 1000*max(max(abs(v(io_mid_out) - v(vth)), abs(v(io_low_out) - v(vth))), abs(v(io_high_out) - v(vth)))
let re_err_mv  = 1000*max(max(abs(v(cv_mid_re) - v(sp_mid)), abs(v(cv_low_re) - v(sp_low))), abs(v(cv_high_re) - v(sp_high)))
print x_err_mv out_err_mv re_err_mv
if x_err_mv > 1
  echo "error: X is off VCM at the operating point"
  quit 1
end
if out_err_mv > 50
  echo "error: out is off Vth at the operating point"
  quit 1
end
if re_err_mv > 10
  echo "error: RE is off the setpoint at the operating point"
  quit 1
end

ac dec 20 0.01 1g

* integrator loops
let t_int_mid  = (v(io_mid_x) - v(ix_mid_out))*v(io_mid_x)/(v(ix_mid_x)*v(io_mid_out) - v(io_mid_x)*v(io_mid_x))
let t_int_low  = (v(io_low_x) - v(ix_low_out))*v(io_low_x)/(v(ix_low_x)*v(io_low_out) - v(io_low_x)*v(io_low_x))
let t_int_high = (v(io_high_x) - v(ix_high_out))*v(io_high_x)/(v(ix_high_x)*v(io_high_out) - v(io_high_x)*v(io_high_x))
let mag_int_mid    = db(t_int_mid)
let mag_int_low    = db(t_int_low)
let mag_int_high   = db(t_int_high)
let phase_int_mid  = 180/pi*cph(t_int_mid)
let phase_int_low  = 180/pi*cph(t_int_low)
let phase_int_high = 180/pi*cph(t_int_high)
meas ac int_ugf_hz   when mag_int_mid=0 fall=last
meas ac ph_int_mid   find phase_int_mid  when mag_int_mid=0  fall=last
meas ac ph_int_low   find phase_int_low  when mag_int_low=0  fall=last
meas ac ph_int_high  find phase_int_high when mag_int_high=0 fall=last

* the earlier follower estimate
let h_follow   = v(fl_x)/v(vcm_ac)
let t_follow   = h_follow/(1 - h_follow)
let mag_follow = db(t_follow)
let phase_follow = 180/pi*cph(t_follow)
meas ac ph_follow find phase_follow when mag_follow=0 fall=last

let gm = mag(i(vout_gm))
meas ac gm_1k find gm at=1e3

* counter amplifier loops
let tv_mid  = -v(cv_mid_amp)/v(cv_mid_load)
let ti_mid  = (1 - i(vsns_mid))/i(vsns_mid)
let t_mid   = (tv_mid*ti_mid - 1)/(tv_mid + ti_mid + 2)
let tv_low  = -v(cv_low_amp)/v(cv_low_load)
let ti_low  = (1 - i(vsns_low))/i(vsns_low)
let t_low   = (tv_low*ti_low - 1)/(tv_low + ti_low + 2)
let tv_high = -v(cv_high_amp)/v(cv_high_load)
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

* margins
let int_pm_mid_deg  = 180 + ph_int_mid
let int_pm_low_deg  = 180 + ph_int_low
let int_pm_high_deg = 180 + ph_int_high
let int_pm_deg      = min(int_pm_mid_deg, min(int_pm_low_deg, int_pm_high_deg))
let int_pm_follow_deg = 180 + ph_follow
let gm_x_ms         = 1e3*gm_1k
let ca_pm_mid_deg   = 180 + ph_mid
let ca_pm_low_deg   = 180 + ph_low
let ca_pm_high_deg  = 180 + ph_high
let ca_pm_deg       = min(ca_pm_mid_deg, min(ca_pm_low_deg, ca_pm_high_deg))
let ca_noise_nv     = $ca_noise
print int_pm_deg int_pm_mid_deg int_pm_low_deg int_pm_high_deg int_ugf_hz int_pm_follow_deg gm_x_ms
print ca_pm_deg ca_pm_mid_deg ca_pm_low_deg ca_pm_high_deg ca_ugf_hz ca_noise_nv
rusage time
.endc
.end
