* ==============================================================================
* fscv_dac.spice  5-bit source and sink subtraction DAC
* ==============================================================================

* control input inverter: the complement of each control line on vdd; the line
* itself is the true phase, so every line costs two devices, not four
.subckt fscv_dac_inv in out vdd vss
xm_inv_p         out           in         vdd           vdd   sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xm_inv_n         out           in         vss           vss   sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58
.ends

* level shifter to vdd3
* The pull-ups are kept weak on purpose: each output falls fast and rises slowly, so the
* PMOS steering pair it drives is make-before-break and the unit current never stops.
.subckt fscv_dac_shift in inb out outb vdd3 vss
xm_pull_n        outb          in         vss           vss   sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58
xm_pull_nb       out           inb        vss           vss   sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58
xm_load_p        outb          out        vdd3          vdd3  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2    ad=0.122  as=0.122  pd=1.42   ps=1.42
xm_load_pb       out           outb       vdd3          vdd3  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2    ad=0.122  as=0.122  pd=1.42   ps=1.42
.ends

.subckt fscv_dac vdd vdd3 vss x dump phi_s1 src_b4 src_b3 src_b2 src_b1 src_b0
+ phi_s2 snk_b4 snk_b3 snk_b2 snk_b1 snk_b0 ib_src ib_snk

* ------------------------------------------------------------------------------
* Control inputs
* ------------------------------------------------------------------------------

* source side, shifted to vdd3
x_inv_phi_s1   phi_s1   phi_s1_c   vdd vss fscv_dac_inv
x_inv_src_b4   src_b4   src_b4_c   vdd vss fscv_dac_inv
x_inv_src_b3   src_b3   src_b3_c   vdd vss fscv_dac_inv
x_inv_src_b2   src_b2   src_b2_c   vdd vss fscv_dac_inv
x_inv_src_b1   src_b1   src_b1_c   vdd vss fscv_dac_inv
x_inv_src_b0   src_b0   src_b0_c   vdd vss fscv_dac_inv
x_shift_phi_s1 phi_s1   phi_s1_c phi_s1_h phi_s1_hb vdd3 vss fscv_dac_shift
x_shift_src_b4 src_b4   src_b4_c src_b4_h src_b4_hb vdd3 vss fscv_dac_shift
x_shift_src_b3 src_b3   src_b3_c src_b3_h src_b3_hb vdd3 vss fscv_dac_shift
x_shift_src_b2 src_b2   src_b2_c src_b2_h src_b2_hb vdd3 vss fscv_dac_shift
x_shift_src_b1 src_b1   src_b1_c src_b1_h src_b1_hb vdd3 vss fscv_dac_shift
x_shift_src_b0 src_b0   src_b0_c src_b0_h src_b0_hb vdd3 vss fscv_dac_shift

* sink side, switch gates on vdd
x_inv_phi_s2   phi_s2   phi_s2_c   vdd vss fscv_dac_inv
x_inv_snk_b4   snk_b4   snk_b4_c   vdd vss fscv_dac_inv
x_inv_snk_b3   snk_b3   snk_b3_c   vdd vss fscv_dac_inv
x_inv_snk_b2   snk_b2   snk_b2_c   vdd vss fscv_dac_inv
x_inv_snk_b1   snk_b1   snk_b1_c   vdd vss fscv_dac_inv
x_inv_snk_b0   snk_b0   snk_b0_c   vdd vss fscv_dac_inv

* ------------------------------------------------------------------------------
* Source array on vdd3, 40 nA per unit
* ------------------------------------------------------------------------------

* Each unit is eight W=1.6 L=20 devices in series (256 um2, W/L=1/100): the
* kit's models bin L up to 20 um, so a long device is a stack. Four in series
* shifted the fine code under vdd3 ripple by 0.75 LSB at fast_hot against 0.59
* with eight, and the digital figure past its limit. Each cascode shares its
* mirror gate, so every branch has the drop of the reference across its stack
* (0.45 V).

* reference, 25 units from ib_src (1 uA)
xm_mir_ref_p_1   mir_ref_p_s1  ib_src     vdd3          vdd3  sky130_fd_pr__pfet_g5v0d10v5 w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=25 mult=25
xm_mir_ref_p_2   mir_ref_p_s2  ib_src     mir_ref_p_s1  vdd3  sky130_fd_pr__pfet_g5v0d10v5 w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=25 mult=25
xm_mir_ref_p_3   mir_ref_p_s3  ib_src     mir_ref_p_s2  vdd3  sky130_fd_pr__pfet_g5v0d10v5 w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=25 mult=25
xm_mir_ref_p_4   mir_ref_p_s4  ib_src     mir_ref_p_s3  vdd3  sky130_fd_pr__pfet_g5v0d10v5 w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=25 mult=25
xm_mir_ref_p_5   mir_ref_p_s5  ib_src     mir_ref_p_s4  vdd3  sky130_fd_pr__pfet_g5v0d10v5 w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=25 mult=25
xm_mir_ref_p_6   mir_ref_p_s6  ib_src     mir_ref_p_s5  vdd3  sky130_fd_pr__pfet_g5v0d10v5 w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=25 mult=25
xm_mir_ref_p_7   mir_ref_p_s7  ib_src     mir_ref_p_s6  vdd3  sky130_fd_pr__pfet_g5v0d10v5 w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=25 mult=25
xm_mir_ref_p_8   ref_p_m       ib_src     mir_ref_p_s7  vdd3  sky130_fd_pr__pfet_g5v0d10v5 w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=25 mult=25
xm_casc_ref_p    ib_src        ib_src     ref_p_m       vdd3  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   m=25 mult=25

* bit 0, 2 units (80 nA)
xm_mir_p0_1      mir_p0_s1     ib_src     vdd3          vdd3  sky130_fd_pr__pfet_g5v0d10v5 w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=2 mult=2
xm_mir_p0_2      mir_p0_s2     ib_src     mir_p0_s1     vdd3  sky130_fd_pr__pfet_g5v0d10v5 w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=2 mult=2
xm_mir_p0_3      mir_p0_s3     ib_src     mir_p0_s2     vdd3  sky130_fd_pr__pfet_g5v0d10v5 w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=2 mult=2
xm_mir_p0_4      mir_p0_s4     ib_src     mir_p0_s3     vdd3  sky130_fd_pr__pfet_g5v0d10v5 w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=2 mult=2
xm_mir_p0_5      mir_p0_s5     ib_src     mir_p0_s4     vdd3  sky130_fd_pr__pfet_g5v0d10v5 w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=2 mult=2
xm_mir_p0_6      mir_p0_s6     ib_src     mir_p0_s5     vdd3  sky130_fd_pr__pfet_g5v0d10v5 w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=2 mult=2
xm_mir_p0_7      mir_p0_s7     ib_src     mir_p0_s6     vdd3  sky130_fd_pr__pfet_g5v0d10v5 w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=2 mult=2
xm_mir_p0_8      mir_p0        ib_src     mir_p0_s7     vdd3  sky130_fd_pr__pfet_g5v0d10v5 w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=2 mult=2
xm_casc_p0       casc_p0       ib_src     mir_p0        vdd3  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   m=2 mult=2
xm_sw_bus_p0     bus_p         src_b0_hb  casc_p0       vdd3  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58
xm_sw_dump_p0    dump          src_b0_h   casc_p0       vdd3  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58

* bit 1, 4 units (160 nA)
xm_mir_p1_1      mir_p1_s1     ib_src     vdd3          vdd3  sky130_fd_pr__pfet_g5v0d10v5 w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=4 mult=4
xm_mir_p1_2      mir_p1_s2     ib_src     mir_p1_s1     vdd3  sky130_fd_pr__pfet_g5v0d10v5 w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=4 mult=4
xm_mir_p1_3      mir_p1_s3     ib_src     mir_p1_s2     vdd3  sky130_fd_pr__pfet_g5v0d10v5 w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=4 mult=4
xm_mir_p1_4      mir_p1_s4     ib_src     mir_p1_s3     vdd3  sky130_fd_pr__pfet_g5v0d10v5 w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=4 mult=4
xm_mir_p1_5      mir_p1_s5     ib_src     mir_p1_s4     vdd3  sky130_fd_pr__pfet_g5v0d10v5 w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=4 mult=4
xm_mir_p1_6      mir_p1_s6     ib_src     mir_p1_s5     vdd3  sky130_fd_pr__pfet_g5v0d10v5 w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=4 mult=4
xm_mir_p1_7      mir_p1_s7     ib_src     mir_p1_s6     vdd3  sky130_fd_pr__pfet_g5v0d10v5 w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=4 mult=4
xm_mir_p1_8      mir_p1        ib_src     mir_p1_s7     vdd3  sky130_fd_pr__pfet_g5v0d10v5 w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=4 mult=4
xm_casc_p1       casc_p1       ib_src     mir_p1        vdd3  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   m=4 mult=4
xm_sw_bus_p1     bus_p         src_b1_hb  casc_p1       vdd3  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58
xm_sw_dump_p1    dump          src_b1_h   casc_p1       vdd3  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58

* bit 2, 8 units (320 nA)
xm_mir_p2_1      mir_p2_s1     ib_src     vdd3          vdd3  sky130_fd_pr__pfet_g5v0d10v5 w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=8 mult=8
xm_mir_p2_2      mir_p2_s2     ib_src     mir_p2_s1     vdd3  sky130_fd_pr__pfet_g5v0d10v5 w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=8 mult=8
xm_mir_p2_3      mir_p2_s3     ib_src     mir_p2_s2     vdd3  sky130_fd_pr__pfet_g5v0d10v5 w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=8 mult=8
xm_mir_p2_4      mir_p2_s4     ib_src     mir_p2_s3     vdd3  sky130_fd_pr__pfet_g5v0d10v5 w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=8 mult=8
xm_mir_p2_5      mir_p2_s5     ib_src     mir_p2_s4     vdd3  sky130_fd_pr__pfet_g5v0d10v5 w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=8 mult=8
xm_mir_p2_6      mir_p2_s6     ib_src     mir_p2_s5     vdd3  sky130_fd_pr__pfet_g5v0d10v5 w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=8 mult=8
xm_mir_p2_7      mir_p2_s7     ib_src     mir_p2_s6     vdd3  sky130_fd_pr__pfet_g5v0d10v5 w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=8 mult=8
xm_mir_p2_8      mir_p2        ib_src     mir_p2_s7     vdd3  sky130_fd_pr__pfet_g5v0d10v5 w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=8 mult=8
xm_casc_p2       casc_p2       ib_src     mir_p2        vdd3  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   m=8 mult=8
xm_sw_bus_p2     bus_p         src_b2_hb  casc_p2       vdd3  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58
xm_sw_dump_p2    dump          src_b2_h   casc_p2       vdd3  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58

* bit 3, 16 units (640 nA)
xm_mir_p3_1      mir_p3_s1     ib_src     vdd3          vdd3  sky130_fd_pr__pfet_g5v0d10v5 w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=16 mult=16
xm_mir_p3_2      mir_p3_s2     ib_src     mir_p3_s1     vdd3  sky130_fd_pr__pfet_g5v0d10v5 w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=16 mult=16
xm_mir_p3_3      mir_p3_s3     ib_src     mir_p3_s2     vdd3  sky130_fd_pr__pfet_g5v0d10v5 w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=16 mult=16
xm_mir_p3_4      mir_p3_s4     ib_src     mir_p3_s3     vdd3  sky130_fd_pr__pfet_g5v0d10v5 w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=16 mult=16
xm_mir_p3_5      mir_p3_s5     ib_src     mir_p3_s4     vdd3  sky130_fd_pr__pfet_g5v0d10v5 w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=16 mult=16
xm_mir_p3_6      mir_p3_s6     ib_src     mir_p3_s5     vdd3  sky130_fd_pr__pfet_g5v0d10v5 w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=16 mult=16
xm_mir_p3_7      mir_p3_s7     ib_src     mir_p3_s6     vdd3  sky130_fd_pr__pfet_g5v0d10v5 w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=16 mult=16
xm_mir_p3_8      mir_p3        ib_src     mir_p3_s7     vdd3  sky130_fd_pr__pfet_g5v0d10v5 w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=16 mult=16
xm_casc_p3       casc_p3       ib_src     mir_p3        vdd3  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   m=16 mult=16
xm_sw_bus_p3     bus_p         src_b3_hb  casc_p3       vdd3  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58
xm_sw_dump_p3    dump          src_b3_h   casc_p3       vdd3  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58

* bit 4, 32 units (1280 nA)
xm_mir_p4_1      mir_p4_s1     ib_src     vdd3          vdd3  sky130_fd_pr__pfet_g5v0d10v5 w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=32 mult=32
xm_mir_p4_2      mir_p4_s2     ib_src     mir_p4_s1     vdd3  sky130_fd_pr__pfet_g5v0d10v5 w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=32 mult=32
xm_mir_p4_3      mir_p4_s3     ib_src     mir_p4_s2     vdd3  sky130_fd_pr__pfet_g5v0d10v5 w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=32 mult=32
xm_mir_p4_4      mir_p4_s4     ib_src     mir_p4_s3     vdd3  sky130_fd_pr__pfet_g5v0d10v5 w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=32 mult=32
xm_mir_p4_5      mir_p4_s5     ib_src     mir_p4_s4     vdd3  sky130_fd_pr__pfet_g5v0d10v5 w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=32 mult=32
xm_mir_p4_6      mir_p4_s6     ib_src     mir_p4_s5     vdd3  sky130_fd_pr__pfet_g5v0d10v5 w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=32 mult=32
xm_mir_p4_7      mir_p4_s7     ib_src     mir_p4_s6     vdd3  sky130_fd_pr__pfet_g5v0d10v5 w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=32 mult=32
xm_mir_p4_8      mir_p4        ib_src     mir_p4_s7     vdd3  sky130_fd_pr__pfet_g5v0d10v5 w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=32 mult=32
xm_casc_p4       casc_p4       ib_src     mir_p4        vdd3  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   m=32 mult=32
xm_sw_bus_p4     bus_p         src_b4_hb  casc_p4       vdd3  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58
xm_sw_dump_p4    dump          src_b4_h   casc_p4       vdd3  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58

* window switch pair (phi_s1)
xm_sw_x_p        x             phi_s1_hb  bus_p         vdd3  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58
xm_sw_xdump_p    dump          phi_s1_h   bus_p         vdd3  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58

* dummies, two units
xm_dummy_p       vdd3          vdd3       vdd3          vdd3  sky130_fd_pr__pfet_g5v0d10v5 w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=16 mult=16

* ------------------------------------------------------------------------------
* Sink array on vss, 40 nA per unit
* ------------------------------------------------------------------------------

* Same unit as the source array. The stack keeps 0.22 V and ib_snk sits near 0.75 V.

* reference, 25 units from ib_snk (1 uA)
xm_mir_ref_n_1   mir_ref_n_s1  ib_snk     vss           vss   sky130_fd_pr__nfet_01v8      w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=25 mult=25
xm_mir_ref_n_2   mir_ref_n_s2  ib_snk     mir_ref_n_s1  vss   sky130_fd_pr__nfet_01v8      w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=25 mult=25
xm_mir_ref_n_3   mir_ref_n_s3  ib_snk     mir_ref_n_s2  vss   sky130_fd_pr__nfet_01v8      w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=25 mult=25
xm_mir_ref_n_4   mir_ref_n_s4  ib_snk     mir_ref_n_s3  vss   sky130_fd_pr__nfet_01v8      w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=25 mult=25
xm_mir_ref_n_5   mir_ref_n_s5  ib_snk     mir_ref_n_s4  vss   sky130_fd_pr__nfet_01v8      w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=25 mult=25
xm_mir_ref_n_6   mir_ref_n_s6  ib_snk     mir_ref_n_s5  vss   sky130_fd_pr__nfet_01v8      w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=25 mult=25
xm_mir_ref_n_7   mir_ref_n_s7  ib_snk     mir_ref_n_s6  vss   sky130_fd_pr__nfet_01v8      w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=25 mult=25
xm_mir_ref_n_8   ref_n_m       ib_snk     mir_ref_n_s7  vss   sky130_fd_pr__nfet_01v8      w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=25 mult=25
xm_casc_ref_n    ib_snk        ib_snk     ref_n_m       vss   sky130_fd_pr__nfet_01v8      w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   m=25 mult=25

* bit 0, 2 units (80 nA)
xm_mir_n0_1      mir_n0_s1     ib_snk     vss           vss   sky130_fd_pr__nfet_01v8      w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=2 mult=2
xm_mir_n0_2      mir_n0_s2     ib_snk     mir_n0_s1     vss   sky130_fd_pr__nfet_01v8      w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=2 mult=2
xm_mir_n0_3      mir_n0_s3     ib_snk     mir_n0_s2     vss   sky130_fd_pr__nfet_01v8      w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=2 mult=2
xm_mir_n0_4      mir_n0_s4     ib_snk     mir_n0_s3     vss   sky130_fd_pr__nfet_01v8      w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=2 mult=2
xm_mir_n0_5      mir_n0_s5     ib_snk     mir_n0_s4     vss   sky130_fd_pr__nfet_01v8      w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=2 mult=2
xm_mir_n0_6      mir_n0_s6     ib_snk     mir_n0_s5     vss   sky130_fd_pr__nfet_01v8      w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=2 mult=2
xm_mir_n0_7      mir_n0_s7     ib_snk     mir_n0_s6     vss   sky130_fd_pr__nfet_01v8      w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=2 mult=2
xm_mir_n0_8      mir_n0        ib_snk     mir_n0_s7     vss   sky130_fd_pr__nfet_01v8      w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=2 mult=2
xm_casc_n0       casc_n0       ib_snk     mir_n0        vss   sky130_fd_pr__nfet_01v8      w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   m=2 mult=2
xm_sw_bus_n0     bus_n         snk_b0     casc_n0       vss   sky130_fd_pr__nfet_01v8      w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58
xm_sw_dump_n0    dump          snk_b0_c   casc_n0       vss   sky130_fd_pr__nfet_01v8      w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58

* bit 1, 4 units (160 nA)
xm_mir_n1_1      mir_n1_s1     ib_snk     vss           vss   sky130_fd_pr__nfet_01v8      w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=4 mult=4
xm_mir_n1_2      mir_n1_s2     ib_snk     mir_n1_s1     vss   sky130_fd_pr__nfet_01v8      w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=4 mult=4
xm_mir_n1_3      mir_n1_s3     ib_snk     mir_n1_s2     vss   sky130_fd_pr__nfet_01v8      w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=4 mult=4
xm_mir_n1_4      mir_n1_s4     ib_snk     mir_n1_s3     vss   sky130_fd_pr__nfet_01v8      w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=4 mult=4
xm_mir_n1_5      mir_n1_s5     ib_snk     mir_n1_s4     vss   sky130_fd_pr__nfet_01v8      w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=4 mult=4
xm_mir_n1_6      mir_n1_s6     ib_snk     mir_n1_s5     vss   sky130_fd_pr__nfet_01v8      w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=4 mult=4
xm_mir_n1_7      mir_n1_s7     ib_snk     mir_n1_s6     vss   sky130_fd_pr__nfet_01v8      w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=4 mult=4
xm_mir_n1_8      mir_n1        ib_snk     mir_n1_s7     vss   sky130_fd_pr__nfet_01v8      w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=4 mult=4
xm_casc_n1       casc_n1       ib_snk     mir_n1        vss   sky130_fd_pr__nfet_01v8      w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   m=4 mult=4
xm_sw_bus_n1     bus_n         snk_b1     casc_n1       vss   sky130_fd_pr__nfet_01v8      w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58
xm_sw_dump_n1    dump          snk_b1_c   casc_n1       vss   sky130_fd_pr__nfet_01v8      w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58

* bit 2, 8 units (320 nA)
xm_mir_n2_1      mir_n2_s1     ib_snk     vss           vss   sky130_fd_pr__nfet_01v8      w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=8 mult=8
xm_mir_n2_2      mir_n2_s2     ib_snk     mir_n2_s1     vss   sky130_fd_pr__nfet_01v8      w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=8 mult=8
xm_mir_n2_3      mir_n2_s3     ib_snk     mir_n2_s2     vss   sky130_fd_pr__nfet_01v8      w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=8 mult=8
xm_mir_n2_4      mir_n2_s4     ib_snk     mir_n2_s3     vss   sky130_fd_pr__nfet_01v8      w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=8 mult=8
xm_mir_n2_5      mir_n2_s5     ib_snk     mir_n2_s4     vss   sky130_fd_pr__nfet_01v8      w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=8 mult=8
xm_mir_n2_6      mir_n2_s6     ib_snk     mir_n2_s5     vss   sky130_fd_pr__nfet_01v8      w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=8 mult=8
xm_mir_n2_7      mir_n2_s7     ib_snk     mir_n2_s6     vss   sky130_fd_pr__nfet_01v8      w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=8 mult=8
xm_mir_n2_8      mir_n2        ib_snk     mir_n2_s7     vss   sky130_fd_pr__nfet_01v8      w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=8 mult=8
xm_casc_n2       casc_n2       ib_snk     mir_n2        vss   sky130_fd_pr__nfet_01v8      w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   m=8 mult=8
xm_sw_bus_n2     bus_n         snk_b2     casc_n2       vss   sky130_fd_pr__nfet_01v8      w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58
xm_sw_dump_n2    dump          snk_b2_c   casc_n2       vss   sky130_fd_pr__nfet_01v8      w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58

* bit 3, 16 units (640 nA)
xm_mir_n3_1      mir_n3_s1     ib_snk     vss           vss   sky130_fd_pr__nfet_01v8      w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=16 mult=16
xm_mir_n3_2      mir_n3_s2     ib_snk     mir_n3_s1     vss   sky130_fd_pr__nfet_01v8      w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=16 mult=16
xm_mir_n3_3      mir_n3_s3     ib_snk     mir_n3_s2     vss   sky130_fd_pr__nfet_01v8      w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=16 mult=16
xm_mir_n3_4      mir_n3_s4     ib_snk     mir_n3_s3     vss   sky130_fd_pr__nfet_01v8      w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=16 mult=16
xm_mir_n3_5      mir_n3_s5     ib_snk     mir_n3_s4     vss   sky130_fd_pr__nfet_01v8      w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=16 mult=16
xm_mir_n3_6      mir_n3_s6     ib_snk     mir_n3_s5     vss   sky130_fd_pr__nfet_01v8      w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=16 mult=16
xm_mir_n3_7      mir_n3_s7     ib_snk     mir_n3_s6     vss   sky130_fd_pr__nfet_01v8      w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=16 mult=16
xm_mir_n3_8      mir_n3        ib_snk     mir_n3_s7     vss   sky130_fd_pr__nfet_01v8      w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=16 mult=16
xm_casc_n3       casc_n3       ib_snk     mir_n3        vss   sky130_fd_pr__nfet_01v8      w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   m=16 mult=16
xm_sw_bus_n3     bus_n         snk_b3     casc_n3       vss   sky130_fd_pr__nfet_01v8      w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58
xm_sw_dump_n3    dump          snk_b3_c   casc_n3       vss   sky130_fd_pr__nfet_01v8      w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58

* bit 4, 32 units (1280 nA)
xm_mir_n4_1      mir_n4_s1     ib_snk     vss           vss   sky130_fd_pr__nfet_01v8      w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=32 mult=32
xm_mir_n4_2      mir_n4_s2     ib_snk     mir_n4_s1     vss   sky130_fd_pr__nfet_01v8      w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=32 mult=32
xm_mir_n4_3      mir_n4_s3     ib_snk     mir_n4_s2     vss   sky130_fd_pr__nfet_01v8      w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=32 mult=32
xm_mir_n4_4      mir_n4_s4     ib_snk     mir_n4_s3     vss   sky130_fd_pr__nfet_01v8      w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=32 mult=32
xm_mir_n4_5      mir_n4_s5     ib_snk     mir_n4_s4     vss   sky130_fd_pr__nfet_01v8      w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=32 mult=32
xm_mir_n4_6      mir_n4_s6     ib_snk     mir_n4_s5     vss   sky130_fd_pr__nfet_01v8      w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=32 mult=32
xm_mir_n4_7      mir_n4_s7     ib_snk     mir_n4_s6     vss   sky130_fd_pr__nfet_01v8      w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=32 mult=32
xm_mir_n4_8      mir_n4        ib_snk     mir_n4_s7     vss   sky130_fd_pr__nfet_01v8      w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=32 mult=32
xm_casc_n4       casc_n4       ib_snk     mir_n4        vss   sky130_fd_pr__nfet_01v8      w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   m=32 mult=32
xm_sw_bus_n4     bus_n         snk_b4     casc_n4       vss   sky130_fd_pr__nfet_01v8      w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58
xm_sw_dump_n4    dump          snk_b4_c   casc_n4       vss   sky130_fd_pr__nfet_01v8      w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58

* window switch pair (phi_s2)
xm_sw_x_n        x             phi_s2     bus_n         vss   sky130_fd_pr__nfet_01v8      w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58
xm_sw_xdump_n    dump          phi_s2_c   bus_n         vss   sky130_fd_pr__nfet_01v8      w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58

* dummies, two units
xm_dummy_n       vss           vss        vss           vss   sky130_fd_pr__nfet_01v8      w=1.6  l=20   ad=0.464  as=0.464  pd=3.78   ps=3.78   m=16 mult=16

.ends
