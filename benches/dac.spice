dac testbench: subtraction DAC code sweep, compliance and window-edge charge
* ==============================================================================
* dac.spice  code sweep of the subtraction DAC into a held X
* ==============================================================================

.param vcm = {7*vdd/9}
.options noinit

* ------------------------------------------------------------------------------
* Supplies, references and held nodes
* ------------------------------------------------------------------------------
vdd      vdd     0  {vdd}
vdd3     vdd3    0  {vdd3}
vss      vss     0  0
vx       x       0  {vcm}
vdump    dump    0  {vcm}
iref_src ib_src  0    1u
iref_snk vdd     ib_snk 1u

* ------------------------------------------------------------------------------
* Code and window drive
* ------------------------------------------------------------------------------
* The code is one swept source, split into bits by behavioural sources. Half a
* step is added before floor() so that a code never lands just under an integer.
vcode    code    0  0
bbit4    bit4_d  0  v = {vdd}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
bbit3    bit3_d  0  v = {vdd}*(floor((v(code)+0.5)/8)  - 2*floor((v(code)+0.5)/16))
bbit2    bit2_d  0  v = {vdd}*(floor((v(code)+0.5)/4)  - 2*floor((v(code)+0.5)/8))
bbit1    bit1_d  0  v = {vdd}*(floor((v(code)+0.5)/2)  - 2*floor((v(code)+0.5)/4))
bbit0    bit0_d  0  v = {vdd}*(floor(v(code)+0.5)      - 2*floor((v(code)+0.5)/2))

* logic through 100 ohm, windows with 1 ns edges for the transient
ven1     en1     0  dc 0 pulse(0 1 100n 1n 1n 300n 2u)
ven2     en2     0  dc 0 pulse(0 1 500n 1n 1n 300n 2u)
bphi1    phi1_d  0  v = {vdd}*v(en1)
bphi2    phi2_d  0  v = {vdd}*v(en2)
rphi1    phi1_d  phi_s1  100
rphi2    phi2_d  phi_s2  100
rsrc4    bit4_d  src_b4  100
rsrc3    bit3_d  src_b3  100
rsrc2    bit2_d  src_b2  100
rsrc1    bit1_d  src_b1  100
rsrc0    bit0_d  src_b0  100
rsnk4    bit4_d  snk_b4  100
rsnk3    bit3_d  snk_b3  100
rsnk2    bit2_d  snk_b2  100
rsnk1    bit1_d  snk_b1  100
rsnk0    bit0_d  snk_b0  100

xdut vdd vdd3 vss x dump phi_s1 src_b4 src_b3 src_b2 src_b1 src_b0
+ phi_s2 snk_b4 snk_b3 snk_b2 snk_b1 snk_b0 ib_src ib_snk fscv_dac

.control
set num_threads=1
save i(vx) v(x) v(dump) v(ib_src) v(ib_snk)

* ------------------------------------------------------------------------------
* Source array, phi_s1 on
* ------------------------------------------------------------------------------
alter ven1 dc = 1
dc vcode 0 31 1
let current = i(vx)
if length(current) <> 32
  echo "error: source sweep stopped early"
  quit 1
end
let ideal = vector(32)*80n
let lsb = (current[31] - current[0])/31
let dnl = (current[1,31] - current[0,30])/lsb - 1
let dnl_worst = vecmax(abs(dnl))
let err_worst = 100*vecmax(abs(current[1,31] - ideal[1,31])/ideal[1,31])
let dump_worst = 1000*vecmax(abs(v(dump) - v(x)))
let pin = v(ib_src)[0]
if abs(current[31]/2.48u - 1) > 0.2
  echo "error: source full scale off by more than 20%"
  quit 1
end
set dnl_source = "$&dnl_worst"
set err_source = "$&err_worst"
set dump_source = "$&dump_worst"
let full = current[31]
set full_source = "$&full"
set pin_source = "$&pin"

* ------------------------------------------------------------------------------
* Sink array, phi_s2 on
* ------------------------------------------------------------------------------
alter ven1 dc = 0
alter ven2 dc = 1
dc vcode 0 31 1
let current = -i(vx)
if length(current) <> 32
  echo "error: sink sweep stopped early"
  quit 1
end
let ideal = vector(32)*80n
let lsb = (current[31] - current[0])/31
let dnl = (current[1,31] - current[0,30])/lsb - 1
let dnl_worst = vecmax(abs(dnl))
let err_worst = 100*vecmax(abs(current[1,31] - ideal[1,31])/ideal[1,31])
let dump_worst = 1000*vecmax(abs(v(dump) - v(x)))
let pin = v(ib_snk)[0]
if abs(current[31]/2.48u - 1) > 0.2
  echo "error: sink full scale off by more than 20%"
  quit 1
end
set dnl_sink = "$&dnl_worst"
set err_sink = "$&err_worst"
set dump_sink = "$&dump_worst"
let full = current[31]
set full_sink = "$&full"
set pin_sink = "$&pin"

* ------------------------------------------------------------------------------
* Output compliance at full code, X from 1.2 V to 1.6 V
* ------------------------------------------------------------------------------
alter vcode dc = 31
alter ven2 dc = 0
alter ven1 dc = 1
dc vx 1.2 1.6 0.05
let current = i(vx)
if length(current) <> 9
  echo "error: source compliance sweep stopped early"
  quit 1
end
let shift = 100*vecmax(abs(current/$full_source - 1))
set compliance_source = "$&shift"

alter ven1 dc = 0
alter ven2 dc = 1
dc vx 1.2 1.6 0.05
let current = -i(vx)
if length(current) <> 9
  echo "error: sink compliance sweep stopped early"
  quit 1
end
let shift = 100*vecmax(abs(current/$full_sink - 1))
set compliance_sink = "$&shift"

* ------------------------------------------------------------------------------
* Window-edge charge at full code
* ------------------------------------------------------------------------------
* Each edge is compared with an ideal step at the 50% point of the window input,
* so the charge includes the switches' feedthrough and the control path's delay.
alter ven2 dc = 0
* A 0.5 ns step ceiling takes a third of the CPU time of the 0.1 ns that tstep
* implies. The window-edge charge is a small difference of two integrals and
* moves by up to 0.4 fC between ceilings of 0.1 and 1 ns (flat extraction,
* typical); the currents do not move.
tran 0.1n 1u 0 0.5n
let i_src_on = 0
let q_src_rise = 1
let q_src_fall = 1
let i_snk_on = 0
let q_snk_rise = 1
let q_snk_fall = 1
meas tran i_src_on   avg   i(vx) from=300n   to=400n
meas tran q_src_rise integ i(vx) from=50n    to=250n
meas tran q_src_fall integ i(vx) from=351.5n to=480n
meas tran i_snk_on   avg   i(vx) from=700n   to=800n
meas tran q_snk_rise integ i(vx) from=481.5n to=650n
meas tran q_snk_fall integ i(vx) from=751.5n to=950n
if abs(i_src_on/$full_source - 1) > 0.05 | abs(-i_snk_on/$full_sink - 1) > 0.05
  echo "error: window current in the transient does not match the sweep"
  quit 1
end
let glitch_src = 1e15*max(abs(q_src_rise - i_src_on*149.5n), abs(q_src_fall - i_src_on*50n))
let glitch_snk = 1e15*max(abs(q_snk_rise - i_snk_on*149.5n), abs(q_snk_fall - i_snk_on*50n))
set glitch_source = "$&glitch_src"
set glitch_sink = "$&glitch_snk"

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
echo "source full scale $full_source A, ib_src pin $pin_source V"
echo "sink full scale $full_sink A, ib_snk pin $pin_sink V"
echo "dnl_source_lsb = $dnl_source"
echo "dnl_sink_lsb = $dnl_sink"
echo "err_source_pct = $err_source"
echo "err_sink_pct = $err_sink"
echo "dump_vcm_mv = $dump_source"
echo "compliance_source_pct = $compliance_source"
echo "compliance_sink_pct = $compliance_sink"
echo "glitch_source_fc = $glitch_source"
echo "glitch_sink_fc = $glitch_sink"
rusage time
.endc
.end
