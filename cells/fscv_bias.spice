* ==============================================================================
* fscv_bias.spice  bias distribution, VCM and Vth divider, dump, reference
* ==============================================================================
* Every current is ratioed from iref in unit devices of one geometry, so the
* de-integration ratio (80 nA or 350 nA against 1 uA) is set by unit counts
* and cascodes and not by device sizes. Each mirror device on the iref gate
* line and on the vdd3 bank's gate has a res_high_po of 20 MOhm over its unit
* count in its source (0.2 V), which brings its drain current noise near
* 4kT/R. The DAC references need this, because they copy the bank's noise
* into X at a gain of about one.
.subckt fscv_bias vdd vdd3 vss iref vcm vth dump x ref_src_on ref_snk_on coarse
+ ib_int ib_ca ib_dac_src ib_dac_snk

* reference input, 100 units of 10 nA, cascoded (iref pin at VGS + 0.2 V)
xm_ref_c       iref ncas nref_d vss sky130_fd_pr__nfet_01v8 w=4 l=16 m=100 mult=100 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_ref         nref_d iref nref_s vss sky130_fd_pr__nfet_01v8 w=4 l=16 m=100 mult=100 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The source resistors are segments of one width. Each length is the wanted
* resistance less 0.97 um of body for the head, else the 8-unit branches
* would run 0.4 % high.
xr_ref         nref_s vss vss sky130_fd_pr__res_high_po w=0.35 l=799.03 m=4 mult=4 $ 200 kOhm, four segments for matching

* NMOS cascode gate, 100 nA into a long diode
xm_ncas_d      ncas ncas ncas_s vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xr_ncas_d      ncas_s vss vss sky130_fd_pr__res_high_po w=0.35 l=1999.03    $ 2 MOhm, lifts ncas with the bank

* PMOS bank on vdd, 1 uA diode of 10 units
* No cascode on this feed: at slow_cold the PMOS diode leaves it 48 mV, and a
* 25 mV dip of vdd put it in triode, which rectified vdd ripple into the bank.
xm_n_pd        pd_c iref pd_s vss sky130_fd_pr__nfet_01v8 w=4 l=16 m=100 mult=100 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.24 V across it at slow_cold
xr_n_pd        pd_s vss vss sky130_fd_pr__res_high_po w=0.35 l=799.03 m=4 mult=4 $ 200 kOhm, 100 units
xm_p_diode     pd_c pd_c vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=16 m=10 mult=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_p_ncas      ncas pd_c vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_p_int       ib_int pd_c vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=16 m=10 mult=10 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 1 uA sinks for the vdd3 blocks: the thin cascode matches the bank's Vds, the
* thick one above it takes the pin voltage
xm_n_ca        n_ca iref n_ca_s vss sky130_fd_pr__nfet_01v8 w=4 l=16 m=100 mult=100 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr_n_ca        n_ca_s vss vss sky130_fd_pr__res_high_po w=0.35 l=799.03 m=4 mult=4 $ 200 kOhm, 100 units
xm_c_ca        ib_ca vdd n_ca_c vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide, keeps the thin cascode 0.18 V in at slow_cold
xm_cc_ca       n_ca_c ncas n_ca vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=100 mult=100 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_n_dsrc      n_dsrc iref n_dsrc_s vss sky130_fd_pr__nfet_01v8 w=4 l=16 m=100 mult=100 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr_n_dsrc      n_dsrc_s vss vss sky130_fd_pr__res_high_po w=0.35 l=799.03 m=4 mult=4 $ 200 kOhm, 100 units
xm_c_dsrc      ib_dac_src vdd n_dsrc_c vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as xm_c_ca
xm_cc_dsrc     n_dsrc_c ncas n_dsrc vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=100 mult=100 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DAC sink reference, a degenerated PMOS pair of its own on vdd3. The vdd
* PMOS bank has no headroom for source resistors at slow_cold.
xm_n_dsnk      n_dsnk iref n_dsnk_s vss sky130_fd_pr__nfet_01v8 w=4 l=16 m=100 mult=100 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA, 100 units
xr_n_dsnk      n_dsnk_s vss vss sky130_fd_pr__res_high_po w=0.35 l=799.03 m=4 mult=4 $ 200 kOhm, 100 units
xm_cc_dsnk     n_dsnk_c ncas n_dsnk vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=100 mult=100 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xm_cc_dsrc
xm_c_dsnk      pdsnk_g vdd n_dsnk_c vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as xm_c_ca
xm_p_dsnk_d1   pdsnk_d_m pdsnk_g pdsnk_d_s vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=16 m=10 mult=10 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two in series, L=32 halves the
xm_p_dsnk_d2   pdsnk_g pdsnk_g pdsnk_d_m vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=16 m=10 mult=10 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ error of the 0.8 V Vds step
xr_p_dsnk_d    vdd3 pdsnk_d_s vss sky130_fd_pr__res_high_po w=0.35 l=999.03 m=2 mult=2 $ 500 kOhm, 0.5 V, gm R near 14
xm_p_dsnk1     pdsnk_m pdsnk_g pdsnk_s vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=16 m=10 mult=10 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of the diode
xm_p_dsnk2     ib_dac_snk pdsnk_g pdsnk_m vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=16 m=10 mult=10 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ to the DAC's sink diode at 0.75 V
xr_p_dsnk      vdd3 pdsnk_s vss sky130_fd_pr__res_high_po w=0.35 l=999.03 m=2 mult=2 $ 500 kOhm, equal to the diode's

* de-integration sink, 8 units (80 nA) and 27 more for coarse (350 nA)
xm_n_snk_f     snk_f_d iref snk_f_s vss sky130_fd_pr__nfet_01v8 w=4 l=16 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr_n_snk_f     snk_f_s vss vss sky130_fd_pr__res_high_po w=0.35 l=2499.03   $ 2.5 MOhm, 8 units
xm_c_snk_f     snk_f ncas snk_f_d vss sky130_fd_pr__nfet_01v8 w=4 l=16 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_n_snk_c     snk_c_d iref snk_c_s vss sky130_fd_pr__nfet_01v8 w=4 l=16 m=27 mult=27 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr_n_snk_c     snk_c_s vss vss sky130_fd_pr__res_high_po w=0.35 l=739.77    $ 741 kOhm, 27 units
xm_c_snk_c     snk_c ncas snk_c_d vss sky130_fd_pr__nfet_01v8 w=4 l=16 m=27 mult=27 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sink steering, X or dump; small switches, because their channel charge
* lands on X at every packet
xm_s_snk_fx    x snk_on snk_f vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_s_snk_fd    dump snk_off snk_f vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_s_snk_cx    x snkc_on snk_c vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_s_snk_cd    dump snkc_off snk_c vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* vdd3 PMOS bank, 35 units (350 nA) from the NMOS bank, cascoded. Its source
* resistors (0.2 V) keep the fine source ratio within 0.5 % over 30 mismatch
* samples.
xm_n_src       src_n_d iref src_n_s vss sky130_fd_pr__nfet_01v8 w=4 l=16 m=35 mult=35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr_n_src       src_n_s vss vss sky130_fd_pr__res_high_po w=0.35 l=570.46    $ 571 kOhm, 35 units
xm_nc_src      src_hv ncas src_n_d vss sky130_fd_pr__nfet_01v8 w=4 l=16 m=35 mult=35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* thick-oxide cascode keeps the thin one below 1.8 V
xm_hv_src      ph_g vdd src_hv vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ W=4 for the thin cascode's room at slow_cold
xm_ph_diode_c  ph_g pcas ph_d vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 m=35 mult=35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_ph_diode_1  ph_d_s ph_g ph_s vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=16 m=35 mult=35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_ph_diode_2  ph_d ph_g ph_d_s vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=16 m=35 mult=35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr_ph_diode    vdd3 ph_s vss sky130_fd_pr__res_high_po w=0.35 l=570.46     $ 571 kOhm, 35 units

* PMOS cascode gate, 80 nA into a long diode
xm_n_pcas      pcas_n iref pcas_s vss sky130_fd_pr__nfet_01v8 w=4 l=16 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr_n_pcas      pcas_s vss vss sky130_fd_pr__res_high_po w=0.35 l=2499.03    $ 2.5 MOhm, 8 units
xm_c_pcas      pcas vdd pcas_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_pcas_d      pcas pcas pcas_p vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xr_pcas_d      vdd3 pcas_p vss sky130_fd_pr__res_high_po w=0.35 l=2499.03     $ 2.5 MOhm, lowers pcas with the bank

* de-integration source, 8 units and 27 more for coarse. The vdd3 bank's mirror
* units are two W=8 L=16 in series (256 um2, the W/L of the NMOS unit), because
* the thick-oxide PMOS matches worse: without degeneration 4 um2 units spread
* the fine source ratio by 8 % over 30 mismatch samples and 64 um2 units by 2.2 %.
xm_p_src_f_1   src_f_d_s ph_g src_f_s vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=16 m=8 mult=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_p_src_f_2   src_f_d ph_g src_f_d_s vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=16 m=8 mult=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr_p_src_f     vdd3 src_f_s vss sky130_fd_pr__res_high_po w=0.35 l=2499.03    $ 2.5 MOhm, 8 units
xm_pc_src_f    src_f pcas src_f_d vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_p_src_c_1   src_c_d_s ph_g src_c_s vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=16 m=27 mult=27 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_p_src_c_2   src_c_d ph_g src_c_d_s vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=16 m=27 mult=27 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr_p_src_c     vdd3 src_c_s vss sky130_fd_pr__res_high_po w=0.35 l=739.77     $ 741 kOhm, 27 units
xm_pc_src_c    src_c pcas src_c_d vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 m=27 mult=27 ad=1.16 as=1.16 pd=8.58 ps=8.58

* source steering, X or dump; the common node sits just above X, so 1.8 V
* gates turn the far side off. Wells on vdd3 keep the node's capacitance low.
xm_s_src_fx    x src_xg src_f vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_s_src_fd    dump src_dg src_f vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_s_src_cx    x srcc_xg src_c vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_s_src_cd    dump srcc_dg src_c vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* dump buffer, diamond follower from VCM, no loop; the wide pull-up offsets
* its body effect, so dump sits within 70 mV of VCM at every corner
xm_dmp_i1      gn ph_g gn_s vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 m=50 mult=50 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr_dmp_i1      vdd3 gn_s vss sky130_fd_pr__res_high_po w=0.35 l=799.03 m=2 mult=2 $ 400 kOhm, holds the L=4 devices near 0.6 uA
xm_dmp_in_p    vss vcm gn gn sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm_dmp_in_n    vdd3 vcm gp vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm_dmp_i2      gp iref gp_s vss sky130_fd_pr__nfet_01v8 w=4 l=16 m=50 mult=50 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr_dmp_i2      gp_s vss vss sky130_fd_pr__res_high_po w=0.35 l=799.03 m=2 mult=2 $ 400 kOhm, 50 units
xm_dmp_up      vdd3 gn dump vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 m=2 mult=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm_dmp_dn      vss gp dump dump sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* VCM = 7/9 vdd and Vth = 1/2 vdd from 18 equal 50 kOhm units (2 uA)
xr_div01       vdd dv1 vss sky130_fd_pr__res_high_po w=0.35 l=53
xr_div02       dv1 dv2 vss sky130_fd_pr__res_high_po w=0.35 l=53
xr_div03       dv2 dv3 vss sky130_fd_pr__res_high_po w=0.35 l=53
xr_div04       dv3 vcm_raw vss sky130_fd_pr__res_high_po w=0.35 l=53
xr_div05       vcm_raw dv5 vss sky130_fd_pr__res_high_po w=0.35 l=53
xr_div06       dv5 dv6 vss sky130_fd_pr__res_high_po w=0.35 l=53
xr_div07       dv6 dv7 vss sky130_fd_pr__res_high_po w=0.35 l=53
xr_div08       dv7 dv8 vss sky130_fd_pr__res_high_po w=0.35 l=53
xr_div09       dv8 vth_raw vss sky130_fd_pr__res_high_po w=0.35 l=53
xr_div10       vth_raw dv10 vss sky130_fd_pr__res_high_po w=0.35 l=53
xr_div11       dv10 dv11 vss sky130_fd_pr__res_high_po w=0.35 l=53
xr_div12       dv11 dv12 vss sky130_fd_pr__res_high_po w=0.35 l=53
xr_div13       dv12 dv13 vss sky130_fd_pr__res_high_po w=0.35 l=53
xr_div14       dv13 dv14 vss sky130_fd_pr__res_high_po w=0.35 l=53
xr_div15       dv14 dv15 vss sky130_fd_pr__res_high_po w=0.35 l=53
xr_div16       dv15 dv16 vss sky130_fd_pr__res_high_po w=0.35 l=53
xr_div17       dv16 dv17 vss sky130_fd_pr__res_high_po w=0.35 l=53
xr_div18       dv17 vss vss sky130_fd_pr__res_high_po w=0.35 l=53

* filters, 1 MOhm and 30 pF to 5 kHz or lower
xr_vcm_f01     vcm_raw vcm_f1 vss sky130_fd_pr__res_high_po w=0.35 l=53
xr_vcm_f02     vcm_f1 vcm_f2 vss sky130_fd_pr__res_high_po w=0.35 l=53
xr_vcm_f03     vcm_f2 vcm_f3 vss sky130_fd_pr__res_high_po w=0.35 l=53
xr_vcm_f04     vcm_f3 vcm_f4 vss sky130_fd_pr__res_high_po w=0.35 l=53
xr_vcm_f05     vcm_f4 vcm_f5 vss sky130_fd_pr__res_high_po w=0.35 l=53
xr_vcm_f06     vcm_f5 vcm_f6 vss sky130_fd_pr__res_high_po w=0.35 l=53
xr_vcm_f07     vcm_f6 vcm_f7 vss sky130_fd_pr__res_high_po w=0.35 l=53
xr_vcm_f08     vcm_f7 vcm_f8 vss sky130_fd_pr__res_high_po w=0.35 l=53
xr_vcm_f09     vcm_f8 vcm_f9 vss sky130_fd_pr__res_high_po w=0.35 l=53
xr_vcm_f10     vcm_f9 vcm_f10 vss sky130_fd_pr__res_high_po w=0.35 l=53
xr_vcm_f11     vcm_f10 vcm_f11 vss sky130_fd_pr__res_high_po w=0.35 l=53
xr_vcm_f12     vcm_f11 vcm_f12 vss sky130_fd_pr__res_high_po w=0.35 l=53
xr_vcm_f13     vcm_f12 vcm_f13 vss sky130_fd_pr__res_high_po w=0.35 l=53
xr_vcm_f14     vcm_f13 vcm_f14 vss sky130_fd_pr__res_high_po w=0.35 l=53
xr_vcm_f15     vcm_f14 vcm_f15 vss sky130_fd_pr__res_high_po w=0.35 l=53
xr_vcm_f16     vcm_f15 vcm_f16 vss sky130_fd_pr__res_high_po w=0.35 l=53
xr_vcm_f17     vcm_f16 vcm_f17 vss sky130_fd_pr__res_high_po w=0.35 l=53
xr_vcm_f18     vcm_f17 vcm_f18 vss sky130_fd_pr__res_high_po w=0.35 l=53
xr_vcm_f19     vcm_f18 vcm_f19 vss sky130_fd_pr__res_high_po w=0.35 l=53
xr_vcm_f20     vcm_f19 vcm vss sky130_fd_pr__res_high_po w=0.35 l=53
xr_vth_f01     vth_raw vth_f1 vss sky130_fd_pr__res_high_po w=0.35 l=53
xr_vth_f02     vth_f1 vth_f2 vss sky130_fd_pr__res_high_po w=0.35 l=53
xr_vth_f03     vth_f2 vth_f3 vss sky130_fd_pr__res_high_po w=0.35 l=53
xr_vth_f04     vth_f3 vth_f4 vss sky130_fd_pr__res_high_po w=0.35 l=53
xr_vth_f05     vth_f4 vth_f5 vss sky130_fd_pr__res_high_po w=0.35 l=53
xr_vth_f06     vth_f5 vth_f6 vss sky130_fd_pr__res_high_po w=0.35 l=53
xr_vth_f07     vth_f6 vth_f7 vss sky130_fd_pr__res_high_po w=0.35 l=53
xr_vth_f08     vth_f7 vth_f8 vss sky130_fd_pr__res_high_po w=0.35 l=53
xr_vth_f09     vth_f8 vth_f9 vss sky130_fd_pr__res_high_po w=0.35 l=53
xr_vth_f10     vth_f9 vth_f10 vss sky130_fd_pr__res_high_po w=0.35 l=53
xr_vth_f11     vth_f10 vth_f11 vss sky130_fd_pr__res_high_po w=0.35 l=53
xr_vth_f12     vth_f11 vth_f12 vss sky130_fd_pr__res_high_po w=0.35 l=53
xr_vth_f13     vth_f12 vth_f13 vss sky130_fd_pr__res_high_po w=0.35 l=53
xr_vth_f14     vth_f13 vth_f14 vss sky130_fd_pr__res_high_po w=0.35 l=53
xr_vth_f15     vth_f14 vth_f15 vss sky130_fd_pr__res_high_po w=0.35 l=53
xr_vth_f16     vth_f15 vth_f16 vss sky130_fd_pr__res_high_po w=0.35 l=53
xr_vth_f17     vth_f16 vth_f17 vss sky130_fd_pr__res_high_po w=0.35 l=53
xr_vth_f18     vth_f17 vth_f18 vss sky130_fd_pr__res_high_po w=0.35 l=53
xr_vth_f19     vth_f18 vth_f19 vss sky130_fd_pr__res_high_po w=0.35 l=53
xr_vth_f20     vth_f19 vth vss sky130_fd_pr__res_high_po w=0.35 l=53
xc_vcm         vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=25 m=20 mult=20
xc_vth         vth vss sky130_fd_pr__cap_mim_m3_1 w=30 l=25 m=20 mult=20

* control inputs
x_inv_src   ref_src_on src_xg     vdd vss fscv_bias_inv
x_inv_src2  src_xg     src_dg     vdd vss fscv_bias_inv
x_inv_snk   ref_snk_on snk_off    vdd vss fscv_bias_inv
x_inv_snk2  snk_off    snk_on     vdd vss fscv_bias_inv
x_inv_crs   coarse     coarse_b   vdd vss fscv_bias_inv
x_inv_crs2  coarse_b   coarse_i   vdd vss fscv_bias_inv
x_nand_src  src_dg     coarse_i   srcc_xg   vdd vss fscv_bias_nand
x_inv_srcc  srcc_xg    srcc_dg    vdd vss fscv_bias_inv
x_nand_snk  snk_on     coarse_i   snkc_off  vdd vss fscv_bias_nand
x_inv_snkc  snkc_off   snkc_on    vdd vss fscv_bias_inv
.ends fscv_bias

.subckt fscv_bias_inv a y vdd vss
xm_p y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_n y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends fscv_bias_inv

.subckt fscv_bias_nand a b y vdd vss
xm_pa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_pb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_na y a mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_nb mid b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends fscv_bias_nand
