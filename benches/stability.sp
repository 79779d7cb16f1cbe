rxamp stability: loop gain of the level drivers and the gain holds
* ------------------------------------------------------------------------------
* stability.sp  driver loop gain by double injection
* ------------------------------------------------------------------------------
* Each driver is a second copy of level_driver, biased from the bias block's
* own nodes, and drives the real vcm or vcmb load of the macro. The bias
* block's own drivers stay in place on nets of their own. Each loop is broken
* between the folding node and the sink gate, by a series voltage and then a
* shunt current, and the post step combines both (Middlebrook). Each stage's
* gain hold is broken in the same way between its bleed master (vb1, vb2)
* and the bleed gates (vg1, vg2), with the window closed, at codes 0 and 15.

.include circuits/rxamp.sp

* ------------------------------------------------------------------------------
* Supply, pd, trim and window state
* ------------------------------------------------------------------------------
vsupply vdd 0 {vdd}
vpd     pd    0   0
etrim3  trim3 0   vdd 0 1
etrim2  trim2 0   vdd 0 0
etrim1  trim1 0   vdd 0 0
etrim0  trim0 0   vdd 0 0

* Window closed for the first pass, open for the second: the gains are
* switched by the control block.
eset    settle  0 vdd 0 0
esetb   settleb 0 vdd 0 1
eboostb boostb  0 vdd 0 1

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
xbias   vdd 0 pd trim3 trim2 trim1 trim0 pdb vbn vbp vtn vtp own_vcm own_vcmb own_settle own_settleb vbf bias
xinput  vdd 0 inp inn gp gn vcm settle settleb                                        input_coupling
xcore   vdd 0 gp gn corep coren pd pdb vbn vbp vtn vtp vcm settle settleb vb1 vg1 vb2 vg2 gain_core
xbuffer vdd 0 corep coren outp outn pd vbf vcmb settle settleb                        output_buffer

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
* The vcmb driver takes no boost in the macro, so its copy has none either.
xcbdrv  vdd 0 pd pdb pgate ngate vdd    cblevel vcmb cbfold cbsink  level_driver

* break sources: series voltage from fold to sink gate, shunt current into the sink gate
vinjcm  cmsink cmfold dc 0 ac 0
iinjcm  0      cmsink dc 0 ac 0
vinjcb  cbsink cbfold dc 0 ac 0
iinjcb  0      cbsink dc 0 ac 0
vinjh1  vg1    vb1    dc 0 ac 0
iinjh1  0      vg1    dc 0 ac 0
vinjh2  vg2    vb2    dc 0 ac 0
iinjh2  0      vg2    dc 0 ac 0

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

* gain holds, window closed, code 0
alter @eset[gain] = 0
alter @esetb[gain] = 1
alter @eboostb[gain] = 1
alter @etrim3[gain] = 0
alter @vinjh1[acmag] = 1
ac dec 20 1k 100g
wrdata loop_h1_code0_voltage.txt v(vb1) v(vg1) i(vinjh1)
alter @vinjh1[acmag] = 0
alter @iinjh1[acmag] = 1
ac dec 20 1k 100g
wrdata loop_h1_code0_current.txt v(vb1) v(vg1) i(vinjh1)
alter @iinjh1[acmag] = 0
alter @vinjh2[acmag] = 1
ac dec 20 1k 100g
wrdata loop_h2_code0_voltage.txt v(vb2) v(vg2) i(vinjh2)
alter @vinjh2[acmag] = 0
alter @iinjh2[acmag] = 1
ac dec 20 1k 100g
wrdata loop_h2_code0_current.txt v(vb2) v(vg2) i(vinjh2)
alter @iinjh2[acmag] = 0

* gain holds, window closed, code 15
alter @etrim3[gain] = 1
alter @etrim2[gain] = 1
alter @etrim1[gain] = 1
alter @etrim0[gain] = 1
alter @vinjh1[acmag] = 1
ac dec 20 1k 100g
wrdata loop_h1_code15_voltage.txt v(vb1) v(vg1) i(vinjh1)
alter @vinjh1[acmag] = 0
alter @iinjh1[acmag] = 1
ac dec 20 1k 100g
wrdata loop_h1_code15_current.txt v(vb1) v(vg1) i(vinjh1)
alter @iinjh1[acmag] = 0
alter @vinjh2[acmag] = 1
ac dec 20 1k 100g
wrdata loop_h2_code15_voltage.txt v(vb2) v(vg2) i(vinjh2)
alter @vinjh2[acmag] = 0
alter @iinjh2[acmag] = 1
ac dec 20 1k 100g
wrdata loop_h2_code15_current.txt v(vb2) v(vg2) i(vinjh2)
alter @iinjh2[acmag] = 0
.endc
.end
