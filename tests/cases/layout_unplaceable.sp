* ------------------------------------------------------------------------------
* layout_unplaceable.sp  gain core with an instance no row takes
* ------------------------------------------------------------------------------

.subckt gain_core vdd vss inp inn outp outn
xpair1p_1 outn inp  tail vss sg13_lv_nmos w=2u l=0.13u ng=2
xpair1n_1 outp inn  tail vss sg13_lv_nmos w=2u l=0.13u ng=2
xextra    tail vdd  vss  vss sg13_lv_nmos w=1u l=0.13u ng=1
xw_tail   tail vss  cparasitic c=1f
.ends gain_core
