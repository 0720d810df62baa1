* ==============================================================================
* fscv_afe.spice  analog channel, five blocks and their wire loads
* ==============================================================================
* Wire loads are estimated at 2 fF per 10 um of route, 5 fF at least, from a
* floorplan with the integrator and DAC beside node X and the bias block
* between them and the counter amplifier.
.subckt fscv_afe vdd vdd3 vss we re ce vset vcm iref clk hold ref_src_on ref_snk_on
+ coarse phi_s1 src_b4 src_b3 src_b2 src_b1 src_b0 phi_s2 snk_b4 snk_b3 snk_b2 snk_b1 snk_b0
+ cmp

* blocks
xca   vdd3 vss vset re ce ib_ca fscv_ca
xint  vdd vss we vcm vth out plate hold ib_int fscv_int
xdac  vdd vdd3 vss we dump phi_s1 src_b4 src_b3 src_b2 src_b1 src_b0
+     phi_s2 snk_b4 snk_b3 snk_b2 snk_b1 snk_b0 ib_dac_src ib_dac_snk fscv_dac
xcmp  vdd vss plate vth clk cmp fscv_cmp
xbias vdd vdd3 vss iref vcm vth dump we ref_src_on ref_snk_on coarse
+     ib_int ib_ca ib_dac_src ib_dac_snk fscv_bias

* wire loads          net          route
cw_we     we     vss  25f        $ 125 um, integrator, bias and pad; the DAC's 35 fF is in its extraction
cw_plate  plate  vss  10f        $  50 um, integrator to comparator
cw_vcm    vcm    vss  30f        $ 150 um, bias to integrator and pad
cw_vth    vth    vss  30f        $ 150 um, bias to integrator and comparator
cw_dump   dump   vss  20f        $ 100 um, bias to DAC
cw_ibint  ib_int vss  20f        $ 100 um
cw_ibca   ib_ca  vss  40f        $ 200 um, bias to counter amplifier
cw_ibdsrc ib_dac_src vss 20f     $ 100 um
cw_ibdsnk ib_dac_snk vss 20f     $ 100 um
cw_cmp    cmp    vss  10f        $  50 um, comparator to logic
.ends fscv_afe
