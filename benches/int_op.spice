fscv_int operating point in hold and convert
* ==============================================================================
* int_op.spice  integrator bias, headroom and hold error
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
vdd_hold    vdd_h    0        {vdd}
vdd_conv    vdd_c    0        {vdd}
vvcm        vcm      0        {7*vdd/9}
vvth        vth      0        {vdd/2}
vhold_on    hold_on  0        {vdd}
vhold_off   hold_off 0        0
i_bias_h    0        ibias_h  1u
i_bias_c    0        ibias_c  1u

* ------------------------------------------------------------------------------
* Hold: follower carries the electrode current
* ------------------------------------------------------------------------------
xhold       vdd_h 0 x_h vcm vth out_h plate_h hold_on ibias_h fscv_int
c_dac_h     x_h      0        1p
i_load      x_h      0        3u

* ------------------------------------------------------------------------------
* Convert: DC return across Cint, DAC code 13 balanced at X
* ------------------------------------------------------------------------------
* The inductor shorts out to X at DC and the source adds VCM - Vth, so the
* operating point is that of a settled integrator.
xdut        vdd_c 0 x_c vcm vth out_c plate_c hold_off ibias_c fscv_int
c_dac_c     x_c      0        1p
c_cmp       plate_c  0        20f
l_return    out_c    ret      1g
e_return    x_c      ret      vcm      vth      1
i_dac       0        x_c      1.04u
i_sub       x_c      0        1.04u

.control
set num_threads=1
save x_h vcm
* hold error at both signs of the electrode current
dc i_load -3u 3u 6u
let hold_err = abs(v(x_h) - v(vcm))
let hold_err_max = vecmax(hold_err)

* convert operating point
save x_c out_c vcm vth i(vdd_conv)
op
let x_conv = v(x_c) - v(vcm)
let out_conv = v(out_c) - v(vth)
let idd = -i(vdd_conv)
print x_conv out_conv
if abs(x_conv) > 1e-3
  echo "error: convert X is off VCM"
  quit 1
end
if abs(out_conv) > 0.05
  echo "error: convert out is off Vth"
  quit 1
end

* headroom of every amplifier device
let xm_tail = @m.xdut.xm_tail.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm_tail.msky130_fd_pr__nfet_01v8[vdsat]
let xm_in_n_a = @m.xdut.xm_in_n_a.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm_in_n_a.msky130_fd_pr__nfet_01v8[vdsat]
let xm_in_n_b = @m.xdut.xm_in_n_b.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm_in_n_b.msky130_fd_pr__nfet_01v8[vdsat]
let xm_in_p_a = @m.xdut.xm_in_p_a.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm_in_p_a.msky130_fd_pr__nfet_01v8[vdsat]
let xm_in_p_b = @m.xdut.xm_in_p_b.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm_in_p_b.msky130_fd_pr__nfet_01v8[vdsat]
let xm_casc_n_l = @m.xdut.xm_casc_n_l.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm_casc_n_l.msky130_fd_pr__nfet_01v8[vdsat]
let xm_casc_n_r = @m.xdut.xm_casc_n_r.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm_casc_n_r.msky130_fd_pr__nfet_01v8[vdsat]
let xm_mir_n_l = @m.xdut.xm_mir_n_l.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm_mir_n_l.msky130_fd_pr__nfet_01v8[vdsat]
let xm_mir_n_r = @m.xdut.xm_mir_n_r.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm_mir_n_r.msky130_fd_pr__nfet_01v8[vdsat]
let xm_shift_sink_l = @m.xdut.xm_shift_sink_l.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm_shift_sink_l.msky130_fd_pr__nfet_01v8[vdsat]
let xm_shift_sink_r = @m.xdut.xm_shift_sink_r.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm_shift_sink_r.msky130_fd_pr__nfet_01v8[vdsat]
let xm_rcy_in_l = @m.xdut.xm_rcy_in_l.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xm_rcy_in_l.msky130_fd_pr__pfet_01v8[vdsat]
let xm_rcy_in_r = @m.xdut.xm_rcy_in_r.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xm_rcy_in_r.msky130_fd_pr__pfet_01v8[vdsat]
let xm_rcy_out_l = @m.xdut.xm_rcy_out_l.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xm_rcy_out_l.msky130_fd_pr__pfet_01v8[vdsat]
let xm_rcy_out_r = @m.xdut.xm_rcy_out_r.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xm_rcy_out_r.msky130_fd_pr__pfet_01v8[vdsat]
let xm_shift_l = @m.xdut.xm_shift_l.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xm_shift_l.msky130_fd_pr__pfet_01v8[vdsat]
let xm_shift_r = @m.xdut.xm_shift_r.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xm_shift_r.msky130_fd_pr__pfet_01v8[vdsat]
let xm_casc_p_l = @m.xdut.xm_casc_p_l.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xm_casc_p_l.msky130_fd_pr__pfet_01v8[vdsat]
let xm_casc_p_r = @m.xdut.xm_casc_p_r.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xm_casc_p_r.msky130_fd_pr__pfet_01v8[vdsat]
let margin = xm_tail
let margin = (margin + xm_in_n_a - abs(margin - xm_in_n_a))/2
let margin = (margin + xm_in_n_b - abs(margin - xm_in_n_b))/2
let margin = (margin + xm_in_p_a - abs(margin - xm_in_p_a))/2
let margin = (margin + xm_in_p_b - abs(margin - xm_in_p_b))/2
let margin = (margin + xm_casc_n_l - abs(margin - xm_casc_n_l))/2
let margin = (margin + xm_casc_n_r - abs(margin - xm_casc_n_r))/2
let margin = (margin + xm_mir_n_l - abs(margin - xm_mir_n_l))/2
let margin = (margin + xm_mir_n_r - abs(margin - xm_mir_n_r))/2
let margin = (margin + xm_shift_sink_l - abs(margin - xm_shift_sink_l))/2
let margin = (margin + xm_shift_sink_r - abs(margin - xm_shift_sink_r))/2
let margin = (margin + xm_rcy_in_l - abs(margin - xm_rcy_in_l))/2
let margin = (margin + xm_rcy_in_r - abs(margin - xm_rcy_in_r))/2
let margin = (margin + xm_rcy_out_l - abs(margin - xm_rcy_out_l))/2
let margin = (margin + xm_rcy_out_r - abs(margin - xm_rcy_out_r))/2
let margin = (margin + xm_shift_l - abs(margin - xm_shift_l))/2
let margin = (margin + xm_shift_r - abs(margin - xm_shift_r))/2
let margin = (margin + xm_casc_p_l - abs(margin - xm_casc_p_l))/2
let margin = (margin + xm_casc_p_r - abs(margin - xm_casc_p_r))/2
let min_vds_margin_mv = 1000*margin
let idd_ua = 1e6*idd
let hold_x_err_mv = 1000*dc1.hold_err_max
print hold_x_err_mv min_vds_margin_mv idd_ua

rusage time
.endc
.end
