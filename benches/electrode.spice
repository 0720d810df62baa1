* ==============================================================================
* electrode.spice  working, reference and counter electrode fixture
* ==============================================================================
* Bench only. The solution resistances are noiseless because their noise
* belongs to the source and not to the channel.
.subckt fscv_electrode we re ce cdl=2.5n
c_dl    we   s_we  {cdl}
r_s     s_we s     5k   noisy=0
r_re    s    re    10k  noisy=0
r_ce    s    ce_i  2k   noisy=0
c_ce    ce_i ce    25n
r_ce_lk ce_i ce    10meg noisy=0
.ends
