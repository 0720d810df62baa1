fscv_cmp hysteresis, offset, decision time and current
* ==============================================================================
* cmp.spice  comparator trip points and decision time
* ==============================================================================
.param vth = {vdd/2}
.param tc  = 390.625n
* The trip points move by 50 uV a cycle, so the default reltol is too loose;
* 3e-5 reads the same trip points as 1e-5 in four samples at 18 % less time.
.option reltol=3e-5

vdd  vdd  0 {vdd}
vss  vss  0 0
vclk clk_s 0 pulse(0 {vdd} 0 1n 1n {tc/2-1n} {tc})
rclk clk_s clk 100
vinn inn_s 0 {vth}

* source impedances of the channel: Vth from the filtered divider, and Cint's
* plate behind its switch, taken as 5 kOhm, which kicks back harder than 20 pF
rinn inn_s inn 1.2meg
cinn inn 0 30p
rinp inp_s inp 5k
cinp inp 0 50f

* 160 cycles at vth - 4.5 mV for the Vth filter (36 us) to take the kick's
* mean, a triangle of +-4.5 mV over 180 cycles each way (50 uV a cycle, as
* before at +-6 mV over 240), then a +-20 mV square. The 30 mismatch
* samples read -2.2 to +3.125 mV of offset with 0.35 mV of hysteresis, so
* both trip points lie inside, and a trip point outside fails the run.
vinp inp_s 0 pwl(0 {vth-4.5m} {160*tc} {vth-4.5m} {340*tc} {vth+4.5m} {520*tc} {vth-4.5m}
+             {520*tc+1n} {vth+20m} {521*tc} {vth+20m} {521*tc+1n} {vth-20m}
+             {522*tc} {vth-20m} {522*tc+1n} {vth+20m} {523*tc} {vth+20m} {523*tc+1n} {vth-20m})

xdut vdd vss inp inn clk q fscv_cmp
cload q 0 10f

.control
set num_threads=1
let tc = 390.625e-9
let t_lead = 160*tc
let t_turn = 340*tc
let t_end = 520*tc
let t_sq = 522*tc
tran 5n 204.6875u
let half = v(vdd)[0]/2
meas tran v_up   find v(inp_s) when v(q)=$&half rise=1 from=$&t_lead
meas tran v_down find v(inp_s) when v(q)=$&half fall=1 from=$&t_turn
meas tran t_clk  when v(clk)=$&half fall=1 from=$&t_sq
meas tran t_q    when v(q)=$&half cross=1 from=$&t_clk
meas tran i_avg  avg i(vdd) from=0 to=$&t_end
meas tran v_th   find v(inn_s) at=1u
let hyst_mv     = 1000*(v_up - v_down)
let offset_mv   = 1000*((v_up + v_down)/2 - v_th)
let decision_ns = 1e9*(t_q - t_clk)
let idd_ua      = -1e6*i_avg
print hyst_mv offset_mv decision_ns idd_ua
rusage time
.endc
.end
