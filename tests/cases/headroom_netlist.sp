* Test input: a two-level netlist for the headroom device listing.
.subckt leaf a b vss
xm1 a b vss vss sg13_lv_nmos w=1u l=0.13u
xr1 a b vss rppd w=0.5u l=10u
.ends
.subckt gain_core vdd vss in out
xtail tail in vss vss sg13_lv_nmos w=10u
+ l=0.26u ng=2
xr1p_1 out in tail vss sg13_lv_nmos w=1u l=0.26u
xleaf out in vss leaf
xload out out vdd vdd sg13_lv_pmos w=2u l=0.5u
.ends
.subckt rxamp vdd vss in out
xcore vdd vss in out gain_core
.ends
