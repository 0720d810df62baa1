* The cells of bench loop
* fscv_int
.subckt fscv_int x out vdd vss
.ends
