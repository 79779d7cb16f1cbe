rxamp startup: both beta multipliers after a slow supply ramp, codes 0, 8 and 15
* ------------------------------------------------------------------------------
* startup.sp  beta multipliers after a 10 us ramp
* ------------------------------------------------------------------------------
* The bias is loaded by the other blocks as in the top level. Each multiplier
* is read by a copy of its own reference diode (XMN1, XMC1) whose drain is held
* near the diode's VGS, so the figure does not depend on the trim code's
* mirrors. The ramp is repeated at codes 0, 8 and 15.

vsupply vdd 0 pwl(0 0 10u {vdd})
rpd     pd    0   1k

* trim pins, one resistor to each rail, swapped between runs
rtrim3h trim3 vdd 1k
rtrim3l trim3 0   1g
rtrim2h trim2 vdd 1g
rtrim2l trim2 0   1k
rtrim1h trim1 vdd 1g
rtrim1l trim1 0   1k
rtrim0h trim0 vdd 1g
rtrim0l trim0 0   1k

xbias   vdd 0 pd trim3 trim2 trim1 trim0 pdb vbn vbp vtn vtp vcm vcmb settle settleb vbf bias
xinput  vdd 0 inp inn gp gn vcm settle settleb                                        input_coupling
xcore   vdd 0 gp gn corep coren pd pdb vbn vbp vtn vtp vcm settle settleb vb1 vb1 vb2 vb2            gain_core
xbuffer vdd 0 corep coren outp outn pd vbf vcmb settle settleb                        output_buffer

rsourcep inp 0 50
rsourcen inn 0 50
cloadp outp 0 100f
cloadn outn 0 100f

* ------------------------------------------------------------------------------
* Read-out copies
* ------------------------------------------------------------------------------

xreadr  readr xbias.ngate  0 0 sg13_lv_nmos w=8u l=1u ng=2
vreadr  readr 0 0.4
xreadc  readc xbias.ngatec 0 0 sg13_lv_nmos w=8u l=1u ng=2
vreadc  readc 0 0.4

.option method=gear reltol=1e-4
.tran 10n 12u
.control
save i(vreadr) i(vreadc) v(vbp)

* code 0
alter rtrim3h = 1g
alter rtrim3l = 1k
run
meas tran ir_code0 avg i(vreadr) from=11.5u to=12u
meas tran ic_code0 avg i(vreadc) from=11.5u to=12u
meas tran vbp_code0 avg v(vbp) from=11.5u to=12u
let ua_r = -ir_code0 * 1e6
let ua_c = -ic_code0 * 1e6
echo "code 0: I_R multiplier $&ua_r uA, core multiplier $&ua_c uA, vbp $&vbp_code0 V"
set r0 = $&ua_r
set c0 = $&ua_c

* code 8
alter rtrim3h = 1k
alter rtrim3l = 1g
run
meas tran ir_code8 avg i(vreadr) from=11.5u to=12u
meas tran ic_code8 avg i(vreadc) from=11.5u to=12u
meas tran vbp_code8 avg v(vbp) from=11.5u to=12u
let ua_r = -ir_code8 * 1e6
let ua_c = -ic_code8 * 1e6
echo "code 8: I_R multiplier $&ua_r uA, core multiplier $&ua_c uA, vbp $&vbp_code8 V"
set r8 = $&ua_r
set c8 = $&ua_c

* code 15
alter rtrim2h = 1k
alter rtrim2l = 1g
alter rtrim1h = 1k
alter rtrim1l = 1g
alter rtrim0h = 1k
alter rtrim0l = 1g
run
meas tran ir_code15 avg i(vreadr) from=11.5u to=12u
meas tran ic_code15 avg i(vreadc) from=11.5u to=12u
meas tran vbp_code15 avg v(vbp) from=11.5u to=12u
let ua_r = -ir_code15 * 1e6
let ua_c = -ic_code15 * 1e6
echo "code 15: I_R multiplier $&ua_r uA, core multiplier $&ua_c uA, vbp $&vbp_code15 V"
set r15 = $&ua_r
set c15 = $&ua_c

* each run opens its own plot, so the figures travel as variables
compose currents values $r0 $c0 $r8 $c8 $r15 $c15
let least = vecmin(currents)
echo "bias_ua = $&least"
.endc
.end
