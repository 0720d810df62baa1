* The cells of bench dc
* fscv_dac, extracted by the project
.subckt fscv_dac x dump vdd vss
.ends
* fscv_int
.subckt fscv_int x out vdd vss
.ends
