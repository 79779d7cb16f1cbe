* Test input: a two-level netlist for the headroom device listing.
* xmd1p_1 is an Md diode, xr1p_1 an Mr and x131 a lower Md unit written with
* drain and source swapped, as an extraction writes it. xoutside is gated from
* a net of the same name outside the gain core.
.subckt leaf a b vss
xm1 a b vss vss sg13_lv_nmos w=1u l=0.13u
xr1 a b vss rppd w=0.5u l=10u
.ends
.subckt gain_core vdd vss in out
xtail tail in vss vss sg13_lv_nmos w=10u
+ l=0.26u ng=2
xr1p_1 out vrg1p a1p vss sg13_lv_nmos w=1u l=0.4u
xmd1p_1 vrg1p vrg1p m1pa vss sg13_lv_nmos w=5u l=0.4u
X131 out vrg1p m1pa vss sg13_lv_nmos ad=0.85p w=2.5u l=0.4u
xleaf out in vss leaf
xload out out vdd vdd sg13_lv_pmos w=2u l=0.5u
.ends
.subckt other vdd vss
xoutside vdd vrg1p vss vss sg13_lv_nmos w=1u l=1u
.ends
.subckt rxamp vdd vss in out
xcore vdd vss in out gain_core
xother vdd vss other
.ends
