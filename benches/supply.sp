rxamp supply: power-down leakage and enabled power
* ------------------------------------------------------------------------------
* supply.sp  supply current by block, pd high then low
* ------------------------------------------------------------------------------
* The blocks are wired as in the top level, each on its own supply ammeter, so
* that the leakage of each path is seen.

* ------------------------------------------------------------------------------
* Supply, pd and trim
* ------------------------------------------------------------------------------
* The trim pins hold code 6, the code that the production trim gives the
* typical part (a pytest ties the two).
* pd is high for the first 20 us, so that floating mid-nodes settle, then
* falls with a 200 ps edge
vsupply vdd 0 pwl(0 0 20n {vdd})
vpdhost pdhost 0 pwl(0 0 1n {vdd} 20u {vdd} 20.0002u 0)
rpd     pdhost pd 1k
rtrim3  trim3 0   1k
rtrim2  trim2 vdd 1k
rtrim1  trim1 vdd 1k
rtrim0  trim0 0   1k

vbias   vdd vdd_bias   0
vinput  vdd vdd_input  0
vcore   vdd vdd_core   0
vbuffer vdd vdd_buffer 0

xbias   vdd_bias   0 pd trim3 trim2 trim1 trim0 pdb vbn vbp vtn vtp vcm vcmb settle settleb vbf bias
xinput  vdd_input  0 inp inn gp gn vcm settle settleb                                        input_coupling
xcore   vdd_core   0 gp gn corep coren pd pdb vbn vbp vtn vtp vcm settle settleb vb1 vb1 vb2 vb2            gain_core
xbuffer vdd_buffer 0 corep coren outp outn pd vbf vcmb settle settleb                        output_buffer

* ------------------------------------------------------------------------------
* Source and load
* ------------------------------------------------------------------------------
rsourcep inp 0 50
rsourcen inn 0 50
cloadp outp 0 100f
cloadn outn 0 100f

.option method=gear reltol=1e-4
.tran 1n 20.5u
.control
save i(vsupply) i(vbias) i(vinput) i(vcore) i(vbuffer) v(vdd)
run
meas tran leak_total avg i(vsupply) from=18u to=19.9u
meas tran leak_bias avg i(vbias) from=18u to=19.9u
meas tran leak_input avg i(vinput) from=18u to=19.9u
meas tran leak_core avg i(vcore) from=18u to=19.9u
meas tran leak_buffer avg i(vbuffer) from=18u to=19.9u
meas tran run_total avg i(vsupply) from=20.3u to=20.5u
meas tran run_bias avg i(vbias) from=20.3u to=20.5u
meas tran run_core avg i(vcore) from=20.3u to=20.5u
meas tran run_buffer avg i(vbuffer) from=20.3u to=20.5u
meas tran supply_volts avg v(vdd) from=20.3u to=20.5u
let pd_current = -leak_total * 1e6
let enabled_power = -run_total * supply_volts * 1e3
let leak_bias_na = leak_bias * 1e9
let leak_input_na = leak_input * 1e9
let leak_core_na = leak_core * 1e9
let leak_buffer_na = leak_buffer * 1e9
let run_bias_ua = run_bias * 1e6
let run_core_ua = run_core * 1e6
let run_buffer_ua = run_buffer * 1e6
echo "power-down leakage by block (nA): bias $&leak_bias_na, input $&leak_input_na, core $&leak_core_na, buffer $&leak_buffer_na"
echo "enabled current by block (uA): bias $&run_bias_ua, core $&run_core_ua, buffer $&run_buffer_ua"
echo "pd_current_ua = $&pd_current"
echo "enabled_mw = $&enabled_power"
.endc
.end
