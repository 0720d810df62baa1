fscv_cmp decisions, kickback and threshold memory in the channel's conditions
* ==============================================================================
* cmp_channel.spice  comparator decisions under the channel's source impedances
* ==============================================================================
.param vth  = {vdd/2}
.param tc   = 390.625n
.param hold = 64
.param t1   = {1*hold*tc + tc/2 + 100n}
.param t2   = {2*hold*tc + tc/2 + 100n}
.param t3   = {3*hold*tc + tc/2 + 100n}
.param t4   = {4*hold*tc + tc/2 + 100n}
.param t5   = {5*hold*tc + tc/2 + 100n}
.param t6   = {6*hold*tc + tc/2 + 100n}
.param t7   = {7*hold*tc + tc/2 + 100n}
.param t8   = {8*hold*tc + tc/2 + 100n}
.param t9   = {9*hold*tc + tc/2 + 100n}

* supplies and clock
vdd  vdd  0 {vdd}
vss  vss  0 0
vclk clk_s 0 pulse(0 {vdd} 0 1n 1n {tc/2-1n} {tc})
rclk clk_s clk 100

* Vth from the filtered divider
vinn inn_s 0 {vth}
rinn inn_s inn 1.2meg
cinn inn 0 30p

* Cint's plate behind its switch, taken as 5 kOhm and 300 fF, which kicks
* back harder than Cint's 20 pF
rinp inp_s inp 5k
cinp inp 0 300f

* Each level is held for 64 cycles right after one of the opposite sign, and
* the small ones follow the large ones. Steps sit 100 ns into the clock-low
* half, after that cycle's decision and clear of both edges.
vinp inp_s 0 pwl(0 {vth+150m}
+   {t1} {vth+150m} {t1+1n} {vth-5m}
+   {t2} {vth-5m}   {t2+1n} {vth+90m}
+   {t3} {vth+90m}  {t3+1n} {vth-2m}
+   {t4} {vth-2m}   {t4+1n} {vth+20m}
+   {t5} {vth+20m}  {t5+1n} {vth-150m}
+   {t6} {vth-150m} {t6+1n} {vth+5m}
+   {t7} {vth+5m}   {t7+1n} {vth-90m}
+   {t8} {vth-90m}  {t8+1n} {vth+2m}
+   {t9} {vth+2m}   {t9+1n} {vth-20m})

* window for the kick, closed while the source steps
vmask mask 0 pwl(0 0 100n 0 100.1n 1
+   {t1-1n} 1 {t1-0.9n} 0 {t1+40n} 0 {t1+40.1n} 1
+   {t2-1n} 1 {t2-0.9n} 0 {t2+40n} 0 {t2+40.1n} 1
+   {t3-1n} 1 {t3-0.9n} 0 {t3+40n} 0 {t3+40.1n} 1
+   {t4-1n} 1 {t4-0.9n} 0 {t4+40n} 0 {t4+40.1n} 1
+   {t5-1n} 1 {t5-0.9n} 0 {t5+40n} 0 {t5+40.1n} 1
+   {t6-1n} 1 {t6-0.9n} 0 {t6+40n} 0 {t6+40.1n} 1
+   {t7-1n} 1 {t7-0.9n} 0 {t7+40n} 0 {t7+40.1n} 1
+   {t8-1n} 1 {t8-0.9n} 0 {t8+40n} 0 {t8+40.1n} 1
+   {t9-1n} 1 {t9-0.9n} 0 {t9+40n} 0 {t9+40.1n} 1)

xdut vdd vss inp inn clk q fscv_cmp
cload q 0 10f

* q read at the rising edge, as fscv_ctrl reads cmp
.model cmp_in  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0 fall_delay=0
.model cmp_dff d_dff clk_delay=0.1n set_delay=0.1n reset_delay=0.1n rise_delay=0.1n fall_delay=0.1n
.model cmp_out dac_bridge out_low=0 out_high=1 t_rise=0.5n t_fall=0.5n
ain  [q clk] [d_q d_clk] cmp_in
aff  d_q d_clk NULL NULL d_read NULL cmp_dff
aout [d_read] [read] cmp_out

.control
set num_threads=1
save v(clk) v(read) v(inp) v(inp_s) v(inn) v(mask)
tran 1n 250.78125u 0 20n

* kick on inp
let kick_inp_mv = 1000*vecmax(abs(v(inp) - v(inp_s))*v(mask))
print kick_inp_mv

* decisions by level and the drift of Vth are counted by tools/cmp_levels.tcl
set wr_singlescale
set wr_vecnames
let clk   = v(clk)
let read  = v(read)
let inp_s = v(inp_s)
let inn   = v(inn)
wrdata cmp_levels.txt clk read inp_s inn
rusage time
.endc
.end
