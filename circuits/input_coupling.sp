* ------------------------------------------------------------------------------
* input_coupling.sp  AC coupling and bias of the stage 1 gates
* ------------------------------------------------------------------------------

.subckt input_coupling vdd vss inp inn gp gn vcm settle settleb

* ------------------------------------------------------------------------------
* Coupling capacitors
* ------------------------------------------------------------------------------
* About 3 pF against the stage 1 gates. The loss is gain that the hold buys
* back with bandwidth: against the former 31.6 um (about 1.5 pF) the chain
* keeps 0.40 dB more gain at tt and code 6 for 0.4 % of bandwidth
* (schematic). The bottom plate faces the 50 ohm source, so its parasitic
* loads only the source.
xcp       gp      inp     cap_cmim    w=45u     l=45u
xcn       gn      inn     cap_cmim    w=45u     l=45u

* ------------------------------------------------------------------------------
* Gate bias
* ------------------------------------------------------------------------------
* 40 kohm with 3 pF puts the high-pass corner near 1.3 MHz
xrp       gp      vcm     vss         rppd      w=0.5u    l=78.5u
xrn       gn      vcm     vss         rppd      w=0.5u    l=78.5u

* ------------------------------------------------------------------------------
* Settle switches
* ------------------------------------------------------------------------------
* Widened half as much as the capacitor, so the time constant is about 1.3
* times the 1.5 pF network's (11 ns to 1 % of vcm at ss) and the junctions
* on the gates grow less. Near vcm the NMOS is almost off at ss, so the PMOS
* is made twice as wide.
xsnp      gp      settle  vcm     vss     sg13_lv_nmos    w=9u    l=0.13u   ng=2
xspp      gp      settleb vcm     vdd     sg13_lv_pmos    w=18u   l=0.13u   ng=2
xsnn      gn      settle  vcm     vss     sg13_lv_nmos    w=9u    l=0.13u   ng=2
xspn      gn      settleb vcm     vdd     sg13_lv_pmos    w=18u   l=0.13u   ng=2

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
* bottom plates at 1 % of the MIM
xwbp      inp     vss     cparasitic  c=30f
xwbn      inn     vss     cparasitic  c=30f

* gate routing to stage 1
xwgp      gp      vss     cparasitic  c=5f
xwgn      gn      vss     cparasitic  c=5f

.ends input_coupling
