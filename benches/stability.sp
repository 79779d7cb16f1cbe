rxamp stability: loop gain of the vcm and vcmb drivers
* ------------------------------------------------------------------------------
* stability.sp  driver loop gain by double injection
* ------------------------------------------------------------------------------
* Each driver is a second copy of level_driver, biased from the bias block's
* own nodes, and drives the real vcm or vcmb load of the macro. The bias
* block's own drivers stay in place on nets of their own. Each loop is broken
* between the folding node and the sink gate, by a series voltage and then a
* shunt current, and the post step combines both (Middlebrook).

.include circuits/rxamp.sp

* ------------------------------------------------------------------------------
* Supply, pd, trim and window state
* ------------------------------------------------------------------------------
vsupply vdd 0 {vdd}
vpd     pd    0   0
vtrim3  trim3 0   {vdd}
vtrim2  trim2 0   0
vtrim1  trim1 0   0
vtrim0  trim0 0   0

* Window closed for the first pass, open for the second: the gains are
* switched by the control block.
eset    settle  0 vdd 0 0
esetb   settleb 0 vdd 0 1
eboostb boostb  0 vdd 0 1

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
xbias   vdd 0 pd trim3 trim2 trim1 trim0 pdb vbn vbp vtn vtp own_vcm own_vcmb own_settle own_settleb  bias
xinput  vdd 0 inp inn gp gn vcm settle settleb                                        input_coupling
xcore   vdd 0 gp gn corep coren pd pdb vbn vbp vtn vtp vcm settle settleb            gain_core
xbuffer vdd 0 corep coren outp outn pd vbn vcmb settle settleb                        output_buffer

* wire loads of the top level on the driven nets
xwvcm   vcm   0 cparasitic c=20f
xwvcmb  vcmb  0 cparasitic c=15f

rsourcep inp 0 50
rsourcen inn 0 50
cloadp   outp 0 100f
cloadn   outn 0 100f

* ------------------------------------------------------------------------------
* Drivers under test
* ------------------------------------------------------------------------------
ecmlevel cmlevel 0 xbias.cmlevel 0 1
ecblevel cblevel 0 xbias.cblevel 0 1
epgate   pgate   0 xbias.pgate   0 1
engate   ngate   0 xbias.ngate   0 1

xcmdrv  vdd 0 pd pdb pgate ngate boostb cmlevel vcm  cmfold cmsink  level_driver
xcbdrv  vdd 0 pd pdb pgate ngate boostb cblevel vcmb cbfold cbsink  level_driver

* break sources: series voltage from fold to sink gate, shunt current into the sink gate
vinjcm  cmsink cmfold dc 0 ac 0
iinjcm  0      cmsink dc 0 ac 0
vinjcb  cbsink cbfold dc 0 ac 0
iinjcb  0      cbsink dc 0 ac 0

.control
set wr_singlescale

* window closed
alter @vinjcm[acmag] = 1
ac dec 20 1k 100g
wrdata loop_cm_closed_voltage.txt v(cmfold) v(cmsink) i(vinjcm)
alter @vinjcm[acmag] = 0
alter @iinjcm[acmag] = 1
ac dec 20 1k 100g
wrdata loop_cm_closed_current.txt v(cmfold) v(cmsink) i(vinjcm)
alter @iinjcm[acmag] = 0
alter @vinjcb[acmag] = 1
ac dec 20 1k 100g
wrdata loop_cb_closed_voltage.txt v(cbfold) v(cbsink) i(vinjcb)
alter @vinjcb[acmag] = 0
alter @iinjcb[acmag] = 1
ac dec 20 1k 100g
wrdata loop_cb_closed_current.txt v(cbfold) v(cbsink) i(vinjcb)
alter @iinjcb[acmag] = 0

* window open, boost on
alter @eset[gain] = 1
alter @esetb[gain] = 0
alter @eboostb[gain] = 0
alter @vinjcm[acmag] = 1
ac dec 20 1k 100g
wrdata loop_cm_open_voltage.txt v(cmfold) v(cmsink) i(vinjcm)
alter @vinjcm[acmag] = 0
alter @iinjcm[acmag] = 1
ac dec 20 1k 100g
wrdata loop_cm_open_current.txt v(cmfold) v(cmsink) i(vinjcm)
alter @iinjcm[acmag] = 0
alter @vinjcb[acmag] = 1
ac dec 20 1k 100g
wrdata loop_cb_open_voltage.txt v(cbfold) v(cbsink) i(vinjcb)
alter @vinjcb[acmag] = 0
alter @iinjcb[acmag] = 1
ac dec 20 1k 100g
wrdata loop_cb_open_current.txt v(cbfold) v(cbsink) i(vinjcb)
alter @iinjcb[acmag] = 0
.endc
.end
