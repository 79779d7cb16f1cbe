* ------------------------------------------------------------------------------
* rxamp.sp  receive amplifier top level
* ------------------------------------------------------------------------------

.subckt rxamp vdd vss inp inn outp outn pd trim3 trim2 trim1 trim0

xbias   vdd vss pd trim3 trim2 trim1 trim0 pdb vbn vbp vtn vtp vcm vcmb settle settleb vbf bias
xinput  vdd vss inp inn gp gn vcm settle settleb                                        input_coupling
xcore   vdd vss gp gn corep coren pd pdb vbn vbp vtn vtp vcm settle settleb vb1 vb1 vb2 vb2            gain_core
xbuffer vdd vss corep coren outp outn pd vbf vcmb settle settleb                        output_buffer

* ------------------------------------------------------------------------------
* Wire loads between blocks
* ------------------------------------------------------------------------------
* bias lines run about 150 um across the macro
xwvbn     vbn     vss  cparasitic  c=15f
xwvbp     vbp     vss  cparasitic  c=15f
xwvtn     vtn     vss  cparasitic  c=15f
xwvtp     vtp     vss  cparasitic  c=15f
xwvcm     vcm     vss  cparasitic  c=20f
xwvcmb    vcmb    vss  cparasitic  c=15f
xwsettle  settle  vss  cparasitic  c=20f
xwsettleb settleb vss  cparasitic  c=20f
xwpdb     pdb     vss  cparasitic  c=15f

* signal hand-over to the core and the buffer
xwcorep   corep   vss  cparasitic  c=5f
xwcoren   coren   vss  cparasitic  c=5f
xwoutp    outp    vss  cparasitic  c=10f
xwoutn    outn    vss  cparasitic  c=10f

.ends rxamp
