* ------------------------------------------------------------------------------
* input_coupling.sp  AC coupling and bias of the stage 1 gates
* ------------------------------------------------------------------------------

.subckt input_coupling vdd vss inp inn gp gn vcm settle settleb

* ------------------------------------------------------------------------------
* Coupling capacitors
* ------------------------------------------------------------------------------
* 2.2 pF against about 90 fF of gate load keeps the divider loss near 0.35 dB,
* so the gain holds at the MIM's low corner. The bottom plate faces the 50 ohm
* source, so its parasitic loads only the source.
xcp       gp      inp     cap_cmim    w=38.7u   l=38.7u
xcn       gn      inn     cap_cmim    w=38.7u   l=38.7u

* ------------------------------------------------------------------------------
* Gate bias
* ------------------------------------------------------------------------------
* 40 kohm with 2.2 pF puts the high-pass corner near 1.8 MHz
xrp       gp      vcm     vss         rppd      w=0.5u    l=78.5u
xrn       gn      vcm     vss         rppd      w=0.5u    l=78.5u

* ------------------------------------------------------------------------------
* Settle switches
* ------------------------------------------------------------------------------
* Settling to 1 % of vcm scales with the capacitor: about 16 ns at ss, the
* 11 ns sized for 1.5 pF times 2.2/1.5, not run on its own; the enable row
* judges the whole macro. Near vcm the NMOS is almost off at ss, so the PMOS is
* made twice as wide.
xsnp      gp      settle  vcm     vss     sg13_lv_nmos    w=6u    l=0.13u   ng=2
xspp      gp      settleb vcm     vdd     sg13_lv_pmos    w=12u   l=0.13u   ng=2
xsnn      gn      settle  vcm     vss     sg13_lv_nmos    w=6u    l=0.13u   ng=2
xspn      gn      settleb vcm     vdd     sg13_lv_pmos    w=12u   l=0.13u   ng=2

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
* bottom plates at 1 % of the MIM
xwbp      inp     vss     cparasitic  c=22f
xwbn      inn     vss     cparasitic  c=22f

* gate routing to stage 1
xwgp      gp      vss     cparasitic  c=5f
xwgn      gn      vss     cparasitic  c=5f

.ends input_coupling
