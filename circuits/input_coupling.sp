* ------------------------------------------------------------------------------
* input_coupling.sp  AC coupling and bias of the stage 1 gates
* ------------------------------------------------------------------------------

.subckt input_coupling vdd vss inp inn gp gn vcm settle settleb

* ------------------------------------------------------------------------------
* Coupling capacitors
* ------------------------------------------------------------------------------
* 1 pF against about 80 fF of gate load keeps the divider loss near 0.8 dB.
* The bottom plate faces the 50 ohm source, so its parasitic loads only the source.
xcp       gp      inp     cap_cmim    w=25.77u  l=25.77u
xcn       gn      inn     cap_cmim    w=25.77u  l=25.77u

* ------------------------------------------------------------------------------
* Gate bias
* ------------------------------------------------------------------------------
* 40 kohm with 1 pF puts the high-pass corner near 4 MHz
xrp       gp      vcm     vss         rppd      w=0.5u    l=78.5u
xrn       gn      vcm     vss         rppd      w=0.5u    l=78.5u

* ------------------------------------------------------------------------------
* Settle switches
* ------------------------------------------------------------------------------
* Sized for 1 % of vcm in about 11 ns at ss. Near vcm the NMOS is almost off
* at ss, so the PMOS is made twice as wide. Two fingers share the drain on gp.
xsnp      gp      settle  vcm     vss     sg13_lv_nmos    w=4u    l=0.13u   ng=2
xspp      gp      settleb vcm     vdd     sg13_lv_pmos    w=8u    l=0.13u   ng=2
xsnn      gn      settle  vcm     vss     sg13_lv_nmos    w=4u    l=0.13u   ng=2
xspn      gn      settleb vcm     vdd     sg13_lv_pmos    w=8u    l=0.13u   ng=2

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
* bottom plates at 1 % of the MIM
xwbp      inp     vss     cparasitic  c=10f
xwbn      inn     vss     cparasitic  c=10f

* gate routing to stage 1
xwgp      gp      vss     cparasitic  c=5f
xwgn      gn      vss     cparasitic  c=5f

.ends input_coupling
