rxamp startup: bias current after a slow supply ramp
* ------------------------------------------------------------------------------
* startup.sp  beta multiplier after a 10 us ramp
* ------------------------------------------------------------------------------
* The bias is loaded by the other blocks as in the top level. A copy of the
* vbp reference diode, its drain held at 0.6 V, reads the bias current IB.

vsupply vdd 0 pwl(0 0 10u {vdd})
rpd     pd    0   1k
rtrim3  trim3 vdd 1k
rtrim2  trim2 0   1k
rtrim1  trim1 0   1k
rtrim0  trim0 0   1k

xbias   vdd 0 pd trim3 trim2 trim1 trim0 pdb vbn vbp vtn vtp vcm vcmb settle settleb  bias
xinput  vdd 0 inp inn gp gn vcm settle settleb                                        input_coupling
xcore   vdd 0 gp gn corep coren pd pdb vbn vbp vtn vtp vcm settle settleb            gain_core
xbuffer vdd 0 corep coren outp outn pd vbn vcmb settle settleb                        output_buffer

rsourcep inp 0 50
rsourcen inn 0 50
cloadp outp 0 100f
cloadn outn 0 100f

* IB read-out
xprobe  probe vbp vdd vdd sg13_lv_pmos w=2u l=0.5u
vprobe  probe 0 0.6

.option method=gear reltol=1e-4
.tran 10n 12u
.control
save i(vprobe)
run
meas tran probe_current avg i(vprobe) from=11.5u to=12u
let bias_ua = probe_current * 1e6
echo "bias_ua = $&bias_ua"
.endc
.end
