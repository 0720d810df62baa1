* The cells of bench cmp
* fscv_dac, extracted by the project
.subckt fscv_dac x dump vdd vss
.ends
