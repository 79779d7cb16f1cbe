rxamp noise: input-referred noise at 100 MHz
* ------------------------------------------------------------------------------
* noise.sp  spot noise and contributions by device
* ------------------------------------------------------------------------------
* The 100 ohm source is made noiseless, so the figure is the amplifier's own.

.include circuits/rxamp.sp

vsupply vdd 0 {vdd}
vpd     pd    0   0
vtrim3  trim3 0   {vdd}
vtrim2  trim2 0   0
vtrim1  trim1 0   0
vtrim0  trim0 0   0

vsource in 0 dc 0 ac 1
esourcep sp 0 in 0  0.5
esourcen sn 0 in 0 -0.5
rsourcep sp inp 50 noisy=0
rsourcen sn inn 50 noisy=0
cloadp outp 0 100f
cloadn outn 0 100f

xdut vdd 0 inp inn outp outn pd trim3 trim2 trim1 trim0 rxamp

.control
noise v(outp,outn) vsource lin 1 100meg 100meg 1
setplot noise1
let input_nv = inoise_spectrum * 1e9
echo "input_nv = $&input_nv"
print all > contributions.txt
.endc
.end
