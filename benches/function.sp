rxamp function: whole macro from a supply ramp, 100 MHz tone
* ------------------------------------------------------------------------------
* function.sp  tone gain after power-up
* ------------------------------------------------------------------------------

.include circuits/rxamp.sp

* ------------------------------------------------------------------------------
* Supply, pd and trim
* ------------------------------------------------------------------------------
* Supply ramps in 50 ns; the host holds pd low and the trim pins at code 8
* through 1 kohm drivers that follow the supply.
vsupply vdd 0 pwl(0 0 50n {vdd})
rpd     pd    0   1k
rtrim3  trim3 vdd 1k
rtrim2  trim2 0   1k
rtrim1  trim1 0   1k
rtrim0  trim0 0   1k

* ------------------------------------------------------------------------------
* Source and load
* ------------------------------------------------------------------------------
* 2 mV differential EMF at 100 MHz behind 100 ohm, 100 fF of mixer per side
vsourcep sp 0 sin(0  1m 100meg)
vsourcen sn 0 sin(0 -1m 100meg)
rsourcep sp inp 50
rsourcen sn inn 50
cloadp outp 0 100f
cloadn outn 0 100f

xdut vdd 0 inp inn outp outn pd trim3 trim2 trim1 trim0 rxamp

.option method=gear reltol=1e-4
.tran 20p 600n
.control
set wr_singlescale
save v(outp) v(outn)
run
let vout = v(outp) - v(outn)
wrdata tone.txt vout
.endc
.end
