fscv channel input noise, fine range, Isub 1.04 uA, a .noise estimate
* ==============================================================================
* noise.spice  input-referred current noise of the channel
* ==============================================================================
* The integrator converts at its operating point: a bench-only inductor and
* offset source close its DC loop and are open in band. The noise of a
* clocked converter is only estimated here, from the amplifiers, the DAC and
* the bias at the operating point. Two copies of the channel run side by side:
* xafe with the source array at code_ox 13, xsnk with the sink array at
* code_red 13. The figure is the worse of the two.
.param isub  = 1.04u
.include $ROOT/benches/electrode.spice
.include $ROOT/cells/fscv_afe.spice

vdd   vdd  0 {vdd}
vdd3  vdd3 0 {vdd3}
vss   vss  0 0
iref  vdd  iref 1u
rref  iref 0 5g noisy=0
cref  iref 0 1p

* converting, references off, code 13
vhold hold 0 0
vclk  clk  0 {vdd}
vrsrc ref_src_on 0 0
vrsnk ref_snk_on 0 0
vcrs  coarse 0 0
von   on  0 {vdd}
voff  off 0 0
vb4   b4 0 0
vb3   b3 0 {vdd}
vb2   b2 0 {vdd}
vb1   b1 0 0
vb0   b0 0 {vdd}

* source array copy
xafe  vdd vdd3 vss we re ce vset vcm iref clk hold ref_src_on ref_snk_on
+     coarse on b4 b3 b2 b1 b0 off b4 b3 b2 b1 b0 cmp fscv_afe
xel   we re ce fscv_electrode
eset  vset_s 0 vcm 0 1
rset  vset_s vset 1k noisy=0
isub  we 0 {isub}
iin   0 we dc 0 ac 1
lret  xafe.out ret 1g
eret  we ret vcm xafe.vth 1

* sink array copy
iref2 vdd  iref2 1u
rref2 iref2 0 5g noisy=0
cref2 iref2 0 1p
xsnk  vdd vdd3 vss we2 re2 ce2 vset2 vcm2 iref2 clk hold ref_src_on ref_snk_on
+     coarse off b4 b3 b2 b1 b0 on b4 b3 b2 b1 b0 cmp2 fscv_afe
xel2  we2 re2 ce2 fscv_electrode
eset2 vset2_s 0 vcm2 0 1
rset2 vset2_s vset2 1k noisy=0
isub2 0 we2 {isub}
iin2  0 we2 dc 0 ac 1
lret2 xsnk.out ret2 1g
eret2 we2 ret2 vcm2 xsnk.vth 1

.control
set num_threads=1
op
let x_err_mv   = 1000*max(abs(v(we) - v(vcm)), abs(v(we2) - v(vcm2)))
let out_err_mv = 1000*max(abs(v(xafe.out) - v(xafe.vth)), abs(v(xsnk.out) - v(xsnk.vth)))
print x_err_mv out_err_mv
if x_err_mv > 1
  echo "error: X is off VCM at the operating point"
  quit 1
end
if out_err_mv > 50
  echo "error: out is off Vth at the operating point"
  quit 1
end

* source array, 1 Hz to 5 kHz
noise v(xafe.out) iin dec 20 1 5k
setplot noise2
let input_src_pa = 1e12*inoise_total
print input_src_pa
set src_pa = "$&input_src_pa"

* sink array
noise v(xsnk.out) iin2 dec 20 1 5k
setplot noise4
let input_snk_pa = 1e12*inoise_total
print input_snk_pa
let input_pa = max(input_snk_pa, $src_pa)
print input_pa

* density and block shares at 1 kHz, source array, by tools/noise_share.tcl
noise v(xafe.out) iin lin 1 1k 1k 1
setplot noise5
let density_1k_fa = 1e15*inoise_spectrum
print density_1k_fa
set filetype=ascii
write noise_1k.raw
rusage time
.endc
.end
