rxamp enable after a short power-down
* ------------------------------------------------------------------------------
* enable_pd.sp  settle time after a short power-down
* ------------------------------------------------------------------------------

.include circuits/rxamp.sp

* ------------------------------------------------------------------------------
* Supply, pd and trim
* ------------------------------------------------------------------------------
* The part starts enabled from its operating point at the trimmed code
* (code3 to code0, set by bench enable). The host raises pd for 30 ns, then in
* a second run for 2 ns, and drops it at 50 ns, with 200 ps edges through
* 1 kohm. The gains of epd30 and epd2 select the pulse.
vsupply vdd 0 {vdd}
vpd30   pd30 0 pwl(0 0 20n 0 20.2n {vdd} 50n {vdd} 50.2n 0)
vpd2    pd2  0 pwl(0 0 48n 0 48.2n {vdd} 50n {vdd} 50.2n 0)
epd30   pdhost pdmix pd30 0 1
epd2    pdmix  0     pd2  0 0
rpd     pdhost pd 1k
etrim3  trimhost3 0 vdd 0 {code3}
etrim2  trimhost2 0 vdd 0 {code2}
etrim1  trimhost1 0 vdd 0 {code1}
etrim0  trimhost0 0 vdd 0 {code0}
rtrim3  trimhost3 trim3 1k
rtrim2  trimhost2 trim2 1k
rtrim1  trimhost1 trim1 1k
rtrim0  trimhost0 trim0 1k

* ------------------------------------------------------------------------------
* Source and load
* ------------------------------------------------------------------------------
vsourcep sp 0 sin(0  1m 100meg)
vsourcen sn 0 sin(0 -1m 100meg)
rsourcep sp inp 50
rsourcen sn inn 50
cloadp outp 0 100f
cloadn outn 0 100f

xdut vdd 0 inp inn outp outn pd trim3 trim2 trim1 trim0 rxamp

.option method=gear reltol=1e-4
.control
set wr_singlescale
save v(outp) v(outn)
* 30 ns of power-down
tran 20p 450n
let vout = v(outp) - v(outn)
wrdata tone_pd30.txt vout

* 2 ns of power-down
alter @epd30[gain] = 0
alter @epd2[gain] = 1
tran 20p 450n
let vout = v(outp) - v(outn)
wrdata tone_pd2.txt vout
.endc
.end
