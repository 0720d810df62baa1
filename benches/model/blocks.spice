fscv model parameters from the bias, DAC and integrator blocks
* ==============================================================================
* blocks.spice  block currents, Gm at X and capacitors for the model
* ==============================================================================
* tools/model_bench.tcl writes the includes and the capacitor parameters
* cint_model and cx_model, taken from fscv_int's MIM instances.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $SIGNOFF_DIR/capacitors.spice

* ------------------------------------------------------------------------------
* Supplies and the reference current of the channel
* ------------------------------------------------------------------------------
vdd   vdd  0 {vdd}
vdd3  vdd3 0 {vdd3}
vss   vss  0 0
iref  vdd  iref 1u
rref  iref 0 5g
cref  iref 0 1p
vca   ib_ca 0 2.2

* ------------------------------------------------------------------------------
* Bias and DAC, X held at the bias block's VCM
* ------------------------------------------------------------------------------
ex    x    0 vcm 0 1
xbias vdd vdd3 vss iref vcm vth dump x ref_src_on ref_snk_on coarse
+     ib_int ib_ca ib_dac_src ib_dac_snk fscv_bias
xdac  vdd vdd3 vss x dump phi_s1 sb4 sb3 sb2 sb1 sb0 phi_s2 kb4 kb3 kb2 kb1 kb0
+     ib_dac_src ib_dac_snk fscv_dac

vphi1 phi_s1     0 0
vsb4  sb4        0 0
vsb3  sb3        0 0
vsb2  sb2        0 0
vsb1  sb1        0 0
vsb0  sb0        0 0
vphi2 phi_s2     0 0
vkb4  kb4        0 0
vkb3  kb3        0 0
vkb2  kb2        0 0
vkb1  kb1        0 0
vkb0  kb0        0 0
vrsrc ref_src_on 0 0
vrsnk ref_snk_on 0 0
vcrs  coarse     0 0

* ------------------------------------------------------------------------------
* Integrator from the bias block, X stepped about VCM, out held at Vth
* ------------------------------------------------------------------------------
xint  vdd vss xg vcm vth outg plateg 0 ib_int fscv_int
exg   xg_ref 0 vcm 0 1
vdx   xg xg_ref 0
eog   outh 0 vth 0 1
vog   outg outh 0

vp_cint p_cint 0 {cint_model}
vp_cx   p_cx   0 {cx_model}

.control
set num_threads=1
save x vcm vth vdd p_cint p_cx i(ex) i(vog)

* idle: windows and references off
op
let value = v(vdd)
set high = "$&value"
let value = i(ex)
set i_idle = "$&value"
let value = v(vth)
set v_th = "$&value"
let value = v(vcm)
set v_cm = "$&value"
let value = v(p_cint)
set c_int = "$&value"
let value = v(p_cx)
set c_x = "$&value"
let value = v(vdd)
set vdd_v = "$&value"

* source array, code 0 and each bit alone
alter vphi1 dc = $high
op
let value = i(ex)
set src_code0 = "$&value"
alter vsb0 dc = $high
op
let value = i(ex)
set src_code1 = "$&value"
alter vsb0 dc = 0
alter vsb1 dc = $high
op
let value = i(ex)
set src_code2 = "$&value"
alter vsb1 dc = 0
alter vsb2 dc = $high
op
let value = i(ex)
set src_code4 = "$&value"
alter vsb2 dc = 0
alter vsb3 dc = $high
op
let value = i(ex)
set src_code8 = "$&value"
alter vsb3 dc = 0
alter vsb4 dc = $high
op
let value = i(ex)
set src_code16 = "$&value"
alter vsb4 dc = 0
alter vphi1 dc = 0

* sink array
alter vphi2 dc = $high
op
let value = i(ex)
set snk_code0 = "$&value"
alter vkb0 dc = $high
op
let value = i(ex)
set snk_code1 = "$&value"
alter vkb0 dc = 0
alter vkb1 dc = $high
op
let value = i(ex)
set snk_code2 = "$&value"
alter vkb1 dc = 0
alter vkb2 dc = $high
op
let value = i(ex)
set snk_code4 = "$&value"
alter vkb2 dc = 0
alter vkb3 dc = $high
op
let value = i(ex)
set snk_code8 = "$&value"
alter vkb3 dc = 0
alter vkb4 dc = $high
op
let value = i(ex)
set snk_code16 = "$&value"
alter vkb4 dc = 0
alter vphi2 dc = 0

* de-integration references, fine then coarse
alter vrsrc dc = $high
op
let value = i(ex)
set ref_src_fine_on = "$&value"
alter vcrs dc = $high
op
let value = i(ex)
set ref_src_coarse_on = "$&value"
alter vrsrc dc = 0
alter vrsnk dc = $high
op
let value = i(ex)
set ref_snk_coarse_on = "$&value"
alter vcrs dc = 0
op
let value = i(ex)
set ref_snk_fine_on = "$&value"
alter vrsnk dc = 0

* transconductance at X: out current for X 1 mV either side of VCM
alter vdx dc = 1m
op
let value = i(vog)
set i_out_high = "$&value"
alter vdx dc = -1m
op
let value = i(vog)
set i_out_low = "$&value"
let value = ($i_out_low - $i_out_high)/2e-3
set gm_x = "$&value"

* figures
echo "i_idle = $i_idle"
echo "v_th = $v_th"
echo "v_cm = $v_cm"
echo "c_int = $c_int"
echo "c_x = $c_x"
echo "vdd_v = $vdd_v"
echo "src_code0 = $src_code0"
echo "src_code1 = $src_code1"
echo "src_code2 = $src_code2"
echo "src_code4 = $src_code4"
echo "src_code8 = $src_code8"
echo "src_code16 = $src_code16"
echo "snk_code0 = $snk_code0"
echo "snk_code1 = $snk_code1"
echo "snk_code2 = $snk_code2"
echo "snk_code4 = $snk_code4"
echo "snk_code8 = $snk_code8"
echo "snk_code16 = $snk_code16"
echo "ref_src_fine_on = $ref_src_fine_on"
echo "ref_snk_fine_on = $ref_snk_fine_on"
echo "ref_src_coarse_on = $ref_src_coarse_on"
echo "ref_snk_coarse_on = $ref_snk_coarse_on"
echo "gm_x = $gm_x"
rusage time
.endc
.end
