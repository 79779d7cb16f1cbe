gain_core block: core gain at 100 MHz between its real coupling and buffer
* ------------------------------------------------------------------------------
* gain_core_block.sp  core gain at 100 MHz
* ------------------------------------------------------------------------------
* The core is fed by the bias block at code 8, driven through the input
* coupling from a 100 ohm source and loaded by the output buffer and the
* 100 fF mixer inputs, so only the core is the drawn cell.

.include circuits/bias.sp
.include circuits/input_coupling.sp
.include circuits/output_buffer.sp

* ------------------------------------------------------------------------------
* Supply, pd and trim
* ------------------------------------------------------------------------------
vsupply vdd 0 {vdd}
vpd     pd    0   0
vtrim3  trim3 0   {vdd}
vtrim2  trim2 0   0
vtrim1  trim1 0   0
vtrim0  trim0 0   0

* ------------------------------------------------------------------------------
* Source and load
* ------------------------------------------------------------------------------
vsource  in 0 dc 0 ac 1
esourcep sp 0 in 0  0.5
esourcen sn 0 in 0 -0.5
rsourcep sp inp 50
rsourcen sn inn 50
cloadp   outp 0 100f
cloadn   outn 0 100f

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
xbias   vdd 0 pd trim3 trim2 trim1 trim0 pdb vbn vbp vtn vtp vcm vcmb settle settleb vbf bias
xinput  vdd 0 inp inn gp gn vcm settle settleb                                        input_coupling
xdut    vdd 0 gp gn corep coren pd pdb vbn vbp vtn vtp vcm settle settleb vb1 vb1 vb2 vb2            gain_core
xbuffer vdd 0 corep coren outp outn pd vbf vcmb settle settleb                        output_buffer

* hand-over wiring between the blocks, as at the top level
xwcorep corep 0 cparasitic c=5f
xwcoren coren 0 cparasitic c=5f

.option method=gear reltol=1e-4
.control
save v(gp) v(gn) v(corep) v(coren)
ac lin 1 100meg 100meg
let core = db(mag((v(corep) - v(coren)) / (v(gp) - v(gn))))
echo "core_gain_db = $&core"
.endc
.end
