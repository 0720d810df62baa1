* ==============================================================================
* channel.spice  analog channel with the conversion logic in d_cosim
* ==============================================================================
* Bench only. fscv_ctrl runs in Icarus through d_cosim, and its outputs reach
* the analog blocks through bridges with 0.5 ns edges.
.subckt fscv_channel vdd vdd3 vss we re ce vset vcm iref clk rst_n coarse win_ox win_red
+ cox4 cox3 cox2 cox1 cox0 crd4 crd3 crd2 crd1 crd0
+ valid ovr d8 d7 d6 d5 d4 d3 d2 d1 d0 hold
xafe vdd vdd3 vss we re ce vset vcm iref clk hold ref_src_on ref_snk_on
+ coarse phi_s1 sb4 sb3 sb2 sb1 sb0 phi_s2 kb4 kb3 kb2 kb1 kb0 cmp fscv_afe

.model fscv_in  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0 fall_delay=0
* An output that the logic has not yet set is low in the operating point, so
* no buffer starts at mid-rail.
.model fscv_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=0.5n t_fall=0.5n
.model fscv_ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/fscv_ctrl.vvp"]

ain [clk rst_n coarse win_ox win_red cmp cox4 cox3 cox2 cox1 cox0 crd4 crd3 crd2 crd1 crd0]
+   [d_clk d_rst d_crs d_wox d_wrd d_cmp d_co4 d_co3 d_co2 d_co1 d_co0 d_cr4 d_cr3 d_cr2 d_cr1 d_cr0] fscv_in
actl [d_clk d_rst d_crs d_wox d_wrd d_cmp d_co4 d_co3 d_co2 d_co1 d_co0 d_cr4 d_cr3 d_cr2 d_cr1 d_cr0]
+    [d_hold d_rsrc d_rsnk d_phi1 d_phi2 d_sb4 d_sb3 d_sb2 d_sb1 d_sb0 d_kb4 d_kb3 d_kb2 d_kb1 d_kb0
+     d_o8 d_o7 d_o6 d_o5 d_o4 d_o3 d_o2 d_o1 d_o0 d_valid d_ovr] fscv_ctrl_model
aout [d_hold d_rsrc d_rsnk d_phi1 d_phi2 d_sb4 d_sb3 d_sb2 d_sb1 d_sb0 d_kb4 d_kb3 d_kb2 d_kb1 d_kb0
+     d_o8 d_o7 d_o6 d_o5 d_o4 d_o3 d_o2 d_o1 d_o0 d_valid d_ovr]
+    [hold ref_src_on ref_snk_on phi_s1 phi_s2 sb4 sb3 sb2 sb1 sb0 kb4 kb3 kb2 kb1 kb0
+     d8 d7 d6 d5 d4 d3 d2 d1 d0 valid ovr] fscv_out
.ends fscv_channel
