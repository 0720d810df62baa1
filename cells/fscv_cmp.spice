* ==============================================================================
* fscv_cmp.spice  dynamic latch comparator with hysteresis
* ==============================================================================
* q is high when inp is above inn. The latch evaluates while clk is low and
* resets while clk is high, so a decision taken at the falling edge is held by
* the SR latch and read by the logic at the next rising edge.
.subckt fscv_cmp vdd vss inp inn clk q

* clock input
xm_clk_p   clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_clk_n   clk_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* tail, on while clk is low
xm_tail    tail clk_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Equal input resistors make the pair's kickback the same on both gates. The
* integrator output and the Vth filter have very unequal impedances, and
* without them the kickback alone shifts the threshold by tens of mV.
xr_in_p    inp inp_g vss sky130_fd_pr__res_high_po w=0.35 l=100
xr_in_n    inn inn_g vss sky130_fd_pr__res_high_po w=0.35 l=100

* input pair, 10 um2 each; larger pairs kick Vth by several mV each cycle
xm_in_p    dp inp_g tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6
xm_in_n    dn inn_g tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6

* hysteresis: after a high decision a small switch hangs its channel on dn,
* which slows that side and favours the same decision next time
xm_hys_n   dn q_i  hys_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_hys_p   dp qb_i hys_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* equal load on both sides, sets the hysteresis near 0.5 mV
xm_cap_p   vss dp vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_cap_n   vss dn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cross-coupled latch
xm_lat_np  outp outn dp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_lat_nn  outn outp dn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_lat_pp  outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_lat_pn  outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset to vdd while clk is high
xm_rst_op  outp clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm_rst_on  outn clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm_rst_dp  dp   clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm_rst_dn  dn   clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* latch outputs buffered, so the SR latch loads both sides alike in every state
xm_bp_p    sp outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm_bp_n    sp outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_bn_p    sn outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm_bn_n    sn outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* NOR SR latch, set by sp
xm_sr1_pa  sr1 sn  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_sr1_pb  q_i qb_i sr1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_sr1_na  q_i sn  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_sr1_nb  q_i qb_i vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_sr2_pa  sr2 sp  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_sr2_pb  qb_i q_i sr2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_sr2_na  qb_i sp  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_sr2_nb  qb_i q_i vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output buffer
xm_buf1_p  q_b q_i  vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm_buf1_n  q_b q_i  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_buf2_p  q   q_b  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_buf2_n  q   q_b  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends fscv_cmp
