rxamp enable: gain settling after pd falls
* ------------------------------------------------------------------------------
* enable.sp  settle time from power-down
* ------------------------------------------------------------------------------

.include circuits/rxamp.sp

* ------------------------------------------------------------------------------
* Supply, pd and trim
* ------------------------------------------------------------------------------
* pd falls at 50 ns with a 200 ps edge from a 1 kohm host driver
vsupply vdd 0 pwl(0 0 20n {vdd})
vpdhost pdhost 0 pwl(0 0 1n {vdd} 50n {vdd} 50.2n 0)
rpd     pdhost pd 1k
rtrim3  trim3 vdd 1k
rtrim2  trim2 0   1k
rtrim1  trim1 0   1k
rtrim0  trim0 0   1k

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
.tran 20p 450n
.control
set wr_singlescale
save v(outp) v(outn) v(xdut.gp) v(xdut.gn) v(xdut.xcore.g2p) v(xdut.xcore.g2n) v(xdut.xbuffer.fp) v(xdut.xbuffer.fn) v(xdut.vcm) v(xdut.vcmb)
run
let vout = v(outp) - v(outn)
wrdata tone.txt vout
let input_cm = 1e3 * ((v(xdut.gp) + v(xdut.gn)) / 2 - v(xdut.vcm))
let stage2_cm = 1e3 * ((v(xdut.xcore.g2p) + v(xdut.xcore.g2n)) / 2 - v(xdut.vcm))
let follower_cm = 1e3 * ((v(xdut.xbuffer.fp) + v(xdut.xbuffer.fn)) / 2 - v(xdut.vcmb))
meas tran input_cm_100 find input_cm at=150n
meas tran input_cm_150 find input_cm at=200n
meas tran stage2_cm_100 find stage2_cm at=150n
meas tran stage2_cm_150 find stage2_cm at=200n
meas tran follower_cm_100 find follower_cm at=150n
meas tran follower_cm_150 find follower_cm at=200n
echo "gate common mode against its bias level, 100 ns and 150 ns after pd falls (mV):"
echo "  input     $&input_cm_100 $&input_cm_150"
echo "  stage 2   $&stage2_cm_100 $&stage2_cm_150"
echo "  follower  $&follower_cm_100 $&follower_cm_150"
.endc
.end
