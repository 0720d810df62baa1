* ==============================================================================
* fscv_int.spice  recycling folded-cascode integrator with hold switches
* ==============================================================================
* plate is Cint's output plate, for the comparator. The plate switch is near
* its dead zone at mid-rail at slow_cold (tens of kOhm), and the reference
* current through it moves out by up to 14 mV that settle only near the
* evaluation; the plate carries the charge state without that drop.
.subckt fscv_int vdd vss x vcm vth out plate hold ibias

* ------------------------------------------------------------------------------
* Bias from the 1 uA reference
* ------------------------------------------------------------------------------
* reference diode, 1 uA, pin at about 0.62 V
xm_ref          ibias    ibias    vss      vss  sky130_fd_pr__nfet_01v8  w=4         l=4         ad=1.16     as=1.16     pd=8.58     ps=8.58
* tail 118:4 of the reference, about 33 uA
xm_tail         tail     ibias    vss      vss  sky130_fd_pr__nfet_01v8  w=118       l=4         ad=36.54    as=36.54    pd=252.6    ps=252.6
* level-shift sinks, 0.2 uA each, long for low flicker
xm_shift_sink_l gate_l   ibias    vss      vss  sky130_fd_pr__nfet_01v8  w=2         l=10        ad=0.58     as=0.58     pd=4.58     ps=4.58
xm_shift_sink_r gate_r   ibias    vss      vss  sky130_fd_pr__nfet_01v8  w=2         l=10        ad=0.58     as=0.58     pd=4.58     ps=4.58

* PMOS cascode gate
xm_pb_sink      vbp      ibias    vss      vss  sky130_fd_pr__nfet_01v8  w=1         l=4         ad=0.29     as=0.29     pd=2.58     ps=2.58
* weak top device sets about 0.3 V across the recycling mirrors
xm_pb_top       pb_mid   vbp      vdd      vdd  sky130_fd_pr__pfet_01v8  w=1         l=20        ad=0.29     as=0.29     pd=2.58     ps=2.58
xm_pb_casc      vbp      vbp      pb_mid   vdd  sky130_fd_pr__pfet_01v8  w=5         l=1         ad=1.45     as=1.45     pd=10.58    ps=10.58

* NMOS cascode gate
* copy of xm_pb_top, 0.2 uA into the NMOS cascode stack
xm_nb_src       vbn      vbp      vdd      vdd  sky130_fd_pr__pfet_01v8  w=1         l=20        ad=0.29     as=0.29     pd=2.58     ps=2.58
xm_nb_casc      vbn      vbn      nb_mid   vss  sky130_fd_pr__nfet_01v8  w=2         l=1         ad=0.58     as=0.58     pd=4.58     ps=4.58
* weak bottom device puts about 0.2 V across the output mirror
xm_nb_bot       nb_mid   vbn      vss      vss  sky130_fd_pr__nfet_01v8  w=0.5       l=20        ad=0.145    as=0.145    pd=1.58     ps=1.58

* ------------------------------------------------------------------------------
* Input pair, split for recycling
* ------------------------------------------------------------------------------
* 4100 um2 and 960 um2 a side, weak inversion for Gm; a:b = 3.5 sets the cascode current
xm_in_n_a       fold_r   x        tail     vss  sky130_fd_pr__nfet_01v8  w=920       l=4.5       ad=275.2    as=275.2    pd=1899     ps=1899
xm_in_n_b       shift_l  x        tail     vss  sky130_fd_pr__nfet_01v8  w=260       l=4.5       ad=75.4     as=75.4     pd=520.6    ps=520.6
xm_in_p_a       fold_l   vcm      tail     vss  sky130_fd_pr__nfet_01v8  w=920       l=4.5       ad=275.2    as=275.2    pd=1899     ps=1899
xm_in_p_b       shift_r  vcm      tail     vss  sky130_fd_pr__nfet_01v8  w=260       l=4.5       ad=75.4     as=75.4     pd=520.6    ps=520.6

* ------------------------------------------------------------------------------
* Recycling mirrors with level-shifted input
* ------------------------------------------------------------------------------
* K = 4, Vov about 0.12 V to keep 0.3 V of headroom; 4 uA in, 15 uA out
xm_rcy_in_l     shift_l  gate_l   vdd      vdd  sky130_fd_pr__pfet_01v8  w=12.75     l=1.5       ad=3.697    as=3.697    pd=26.08    ps=26.08
xm_rcy_out_l    fold_l   gate_l   vdd      vdd  sky130_fd_pr__pfet_01v8  w=51        l=1.5       ad=14.79    as=14.79    pd=102.6    ps=102.6
* common-gate shift holds the input drains near vdd - 0.3 V (DR2)
xm_shift_l      gate_l   vbp      shift_l  vdd  sky130_fd_pr__pfet_01v8  w=5         l=1         ad=1.45     as=1.45     pd=10.58    ps=10.58
xm_rcy_in_r     shift_r  gate_r   vdd      vdd  sky130_fd_pr__pfet_01v8  w=12.75     l=1.5       ad=3.697    as=3.697    pd=26.08    ps=26.08
xm_rcy_out_r    fold_r   gate_r   vdd      vdd  sky130_fd_pr__pfet_01v8  w=51        l=1.5       ad=14.79    as=14.79    pd=102.6    ps=102.6
xm_shift_r      gate_r   vbp      shift_r  vdd  sky130_fd_pr__pfet_01v8  w=5         l=1         ad=1.45     as=1.45     pd=10.58    ps=10.58

* ------------------------------------------------------------------------------
* Cascodes and output mirror
* ------------------------------------------------------------------------------
* cascodes at about 1.5 uA, wide for weak inversion and a low fold pole
xm_casc_p_l     mir      vbp      fold_l   vdd  sky130_fd_pr__pfet_01v8  w=40        l=1         ad=11.6     as=11.6     pd=80.58    ps=80.58
xm_casc_p_r     out      vbp      fold_r   vdd  sky130_fd_pr__pfet_01v8  w=40        l=1         ad=11.6     as=11.6     pd=80.58    ps=80.58
xm_casc_n_l     mir      vbn      mir_l    vss  sky130_fd_pr__nfet_01v8  w=10        l=1         ad=2.9      as=2.9      pd=20.58    ps=20.58
xm_casc_n_r     out      vbn      mir_r    vss  sky130_fd_pr__nfet_01v8  w=10        l=1         ad=2.9      as=2.9      pd=20.58    ps=20.58
* output mirror, 32 um2
xm_mir_n_l      mir_l    mir      vss      vss  sky130_fd_pr__nfet_01v8  w=8         l=4         ad=2.32     as=2.32     pd=16.58    ps=16.58
xm_mir_n_r      mir_r    mir      vss      vss  sky130_fd_pr__nfet_01v8  w=8         l=4         ad=2.32     as=2.32     pd=16.58    ps=16.58

* ------------------------------------------------------------------------------
* Integrating capacitor and compensation
* ------------------------------------------------------------------------------
xc_int_1        plate    x        sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc_int_2        plate    x        sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc_int_3        plate    x        sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc_int_4        plate    x        sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

* Extra capacitance at X lowers the crossover below the folding and mirror poles.
* Eight units keep 60 degrees at slow_cold with the counter amplifier closed.
xc_comp_1       x        vss      sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc_comp_2       x        vss      sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc_comp_3       x        vss      sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc_comp_4       x        vss      sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc_comp_5       x        vss      sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc_comp_6       x        vss      sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc_comp_7       x        vss      sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc_comp_8       x        vss      sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

* ------------------------------------------------------------------------------
* Hold control and switches
* ------------------------------------------------------------------------------
* minimum inverters, so the logic sees one gate
xm_inv_n        hold_b   hold     vss      vss  sky130_fd_pr__nfet_01v8  w=0.42      l=0.15      ad=0.12     as=0.12     pd=1.42     ps=1.42
xm_inv_p        hold_b   hold     vdd      vdd  sky130_fd_pr__pfet_01v8  w=1         l=0.15      ad=0.29     as=0.29     pd=2.58     ps=2.58
xm_buf_n        hold_i   hold_b   vss      vss  sky130_fd_pr__nfet_01v8  w=0.42      l=0.15      ad=0.12     as=0.12     pd=1.42     ps=1.42
xm_buf_p        hold_i   hold_b   vdd      vdd  sky130_fd_pr__pfet_01v8  w=1         l=0.15      ad=0.29     as=0.29     pd=2.58     ps=2.58

* small switches keep the injected charge near 1 fC
xm_sw_int_n     plate    hold_b   out      vss  sky130_fd_pr__nfet_01v8  w=2         l=0.15      ad=0.58     as=0.58     pd=4.58     ps=4.58
xm_sw_int_p     plate    hold_i   out      vdd  sky130_fd_pr__pfet_01v8  w=4         l=0.15      ad=1.16     as=1.16     pd=8.58     ps=8.58
xm_sw_vth_n     plate    hold_i   vth      vss  sky130_fd_pr__nfet_01v8  w=1         l=0.15      ad=0.29     as=0.29     pd=2.58     ps=2.58
xm_sw_vth_p     plate    hold_b   vth      vdd  sky130_fd_pr__pfet_01v8  w=2         l=0.15      ad=0.58     as=0.58     pd=4.58     ps=4.58
* PMOS alone, because X sits at 7/9 vdd
xm_sw_follow    x        hold_b   out      vdd  sky130_fd_pr__pfet_01v8  w=4         l=0.15      ad=1.16     as=1.16     pd=8.58     ps=8.58
.ends fscv_int
