rxamp enable: gain settling after pd falls
* ------------------------------------------------------------------------------
* enable.sp  settle time from power-down
* ------------------------------------------------------------------------------

.include circuits/rxamp.sp

* ------------------------------------------------------------------------------
* Supply, pd and trim
* ------------------------------------------------------------------------------
* pd falls at 50 ns with a 200 ps edge from a 1 kohm host driver. The host
* holds the trim pins through 1 kohm as well, at code 8, then 0, then 15.
vsupply vdd 0 pwl(0 0 20n {vdd})
vpdhost pdhost 0 pwl(0 0 1n {vdd} 50n {vdd} 50.2n 0)
rpd     pdhost pd 1k
etrim3  trimhost3 0 vdd 0 1
etrim2  trimhost2 0 vdd 0 0
etrim1  trimhost1 0 vdd 0 0
etrim0  trimhost0 0 vdd 0 0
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
save v(outp) v(outn) v(xdut.gp) v(xdut.gn) v(xdut.xcore.g2p) v(xdut.xcore.g2n) v(xdut.xbuffer.fp) v(xdut.xbuffer.fn) v(xdut.vcm) v(xdut.vcmb)

* code 8
tran 20p 450n
let vout = v(outp) - v(outn)
wrdata tone_code8.txt vout
let input_cm = 1e3 * ((v(xdut.gp) + v(xdut.gn)) / 2 - v(xdut.vcm))
let stage2_cm = 1e3 * ((v(xdut.xcore.g2p) + v(xdut.xcore.g2n)) / 2 - v(xdut.vcm))
let follower_cm = 1e3 * ((v(xdut.xbuffer.fp) + v(xdut.xbuffer.fn)) / 2 - v(xdut.vcmb))
meas tran input_cm_100 find input_cm at=150n
meas tran input_cm_150 find input_cm at=200n
meas tran stage2_cm_100 find stage2_cm at=150n
meas tran stage2_cm_150 find stage2_cm at=200n
meas tran follower_cm_100 find follower_cm at=150n
meas tran follower_cm_150 find follower_cm at=200n
echo "gate common mode against its bias level at code 8, 100 ns and 150 ns after pd falls (mV):"
echo "  input     $&input_cm_100 $&input_cm_150"
echo "  stage 2   $&stage2_cm_100 $&stage2_cm_150"
echo "  follower  $&follower_cm_100 $&follower_cm_150"

* code 0
alter @etrim3[gain] = 0
tran 20p 450n
let vout = v(outp) - v(outn)
wrdata tone_code0.txt vout

* code 15
alter @etrim3[gain] = 1
alter @etrim2[gain] = 1
alter @etrim1[gain] = 1
alter @etrim0[gain] = 1
tran 20p 450n
let vout = v(outp) - v(outn)
wrdata tone_code15.txt vout
.endc
.end
