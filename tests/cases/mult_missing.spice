* ==============================================================================
* mult_missing.spice  test input: kit devices with m and without mult
* ==============================================================================
.subckt case_mult a b vdd
xm_good  a b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 m=4 mult=4
xm_none  a b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 m=3
xm_split a b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
+ m=2 mult=5
.ends
