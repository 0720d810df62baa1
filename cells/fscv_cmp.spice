* ==============================================================================
* fscv_cmp.spice  preamplified latch comparator with hysteresis
* ==============================================================================
* q is high when inp is above inn. The latch evaluates while clk is low and
* resets while clk is high, so a decision taken at the falling edge is held by
* the SR latch and read by the logic at the next rising edge. A resistively
* loaded pair runs continuously ahead of the latch, so the latch's kickback
* stops at the preamplifier outputs and the inputs see a static gate load.
.subckt fscv_cmp vdd vss inp inn clk q

* ------------------------------------------------------------------------------
* preamplifier, gain about 10, 0.9 uA
* ------------------------------------------------------------------------------
* The tail current is Vth less one Vgs across a poly resistor, because the cell
* has no bias pin. The loads are the same resistor, so the gain follows the
* ratio and the source voltage, not the sheet resistance.
xr_tail    src    vss    vss sky130_fd_pr__res_high_po w=0.35 l=330           $ 330 kOhm, 0.9 uA at 0.3 V
xm_pre_p   on     inp    src vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 40 um2, weak inversion
xm_pre_n   op     inn    src vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to xm_pre_p
xr_load_p  top_p  op     vss sky130_fd_pr__res_high_po w=0.35 l=1000          $ 1 MOhm, 0.45 V drop
xr_load_n  top_n  on     vss sky130_fd_pr__res_high_po w=0.35 l=1000          $ matched to xr_load_p

* Hysteresis: the side that lost the last decision drops across one more
* small resistor, which moves the trip point each way by about nUt x 3.4k/1M.
* The ratio of resistors and the thermal voltage set it, not the current.
xr_hys_p   vdd    top_p  vss sky130_fd_pr__res_high_po w=0.35 l=2.4           $ 3.4 kOhm, 0.34 % of the load
xr_hys_n   vdd    top_n  vss sky130_fd_pr__res_high_po w=0.35 l=2.4           $ matched to xr_hys_p
xm_byp_p   top_p  qb_i   vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, shorts xr_hys_p after a high decision
xm_byp_n   top_n  q_i    vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ shorts xr_hys_n after a low decision

* The latch's input gates swing their channel charge into op and on at each
* clock edge. These loads keep that step near 0.1 V, so little of it reaches
* inp through the pair's gate-drain overlap.
xm_cop     vss    op     vss vss sky130_fd_pr__nfet_01v8 w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 50 fF
xm_con     vss    on     vss vss sky130_fd_pr__nfet_01v8 w=4 l=1.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xm_cop

* ------------------------------------------------------------------------------
* latch
* ------------------------------------------------------------------------------
xm_clk_p   clk_b  clk    vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_clk_n   clk_b  clk    vss vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm_tail    tail   clk_b  vss vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on while clk is low

xm_in_p    dp     op     tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small gate charge, offset divided by the gain
xm_in_n    dn     on     tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xm_in_p

xm_lat_np  outp   outn   dp  vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 um2, was the latch's main offset at 1/0.15
xm_lat_nn  outn   outp   dn  vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xm_lat_np
xm_lat_pp  outp   outn   vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_lat_pn  outn   outp   vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset to vdd while clk is high
xm_rst_op  outp   clk_b  vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm_rst_on  outn   clk_b  vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm_rst_dp  dp     clk_b  vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm_rst_dn  dn     clk_b  vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* latch outputs buffered, so the SR latch loads both sides alike in every state
xm_bp_p    sp     outp   vdd vdd sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm_bp_n    sp     outp   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_bn_p    sn     outn   vdd vdd sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm_bn_n    sn     outn   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* NOR SR latch, set by sp, and output buffer
* ------------------------------------------------------------------------------
xm_sr1_pa  sr1    sn     vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_sr1_pb  q_i    qb_i   sr1 vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_sr1_na  q_i    sn     vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_sr1_nb  q_i    qb_i   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_sr2_pa  sr2    sp     vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_sr2_pb  qb_i   q_i    sr2 vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_sr2_na  qb_i   sp     vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_sr2_nb  qb_i   q_i    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

xm_buf1_p  q_b    q_i    vdd vdd sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm_buf1_n  q_b    q_i    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_buf2_p  q      q_b    vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_buf2_n  q      q_b    vss vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends fscv_cmp
