* ------------------------------------------------------------------------------
* output_buffer.sp  Source followers driving the mixer
* ------------------------------------------------------------------------------

.subckt output_buffer vdd vss inp inn outp outn pd vbf vcmb settle settleb

* ------------------------------------------------------------------------------
* Coupling capacitors
* ------------------------------------------------------------------------------
* 1 pF against about 35 fF on the follower gate loses about 0.3 dB
xcp       fp      inp     cap_cmim    w=25.8u   l=25.8u
xcn       fn      inn     cap_cmim    w=25.8u   l=25.8u

* ------------------------------------------------------------------------------
* Gate bias
* ------------------------------------------------------------------------------
* 40 kohm with 1 pF puts the high-pass corner near 4 MHz
xrp       fp      vcmb    vss         rppd      w=0.5u    l=78.5u
xrn       fn      vcmb    vss         rppd      w=0.5u    l=78.5u

* ------------------------------------------------------------------------------
* Settle switches
* ------------------------------------------------------------------------------
* A third of the input switch, so the time constant is twice the input's.
* Wider switches load the follower gate and cost 1 % of bandwidth.
* Near vcmb the NMOS is off and the PMOS carries the charge.
xsnp      fp      settle  vcmb    vss     sg13_lv_nmos    w=2u    l=0.13u   ng=2
xspp      fp      settleb vcmb    vdd     sg13_lv_pmos    w=4u    l=0.13u   ng=2
xsnn      fn      settle  vcmb    vss     sg13_lv_nmos    w=2u    l=0.13u   ng=2
xspn      fn      settleb vcmb    vdd     sg13_lv_pmos    w=4u    l=0.13u   ng=2

* ------------------------------------------------------------------------------
* Followers
* ------------------------------------------------------------------------------
* pd switches, about 0.1 V drop at 300 uA and ss. L = 0.5 um keeps the
* off current of the pair near 5 nA at ff and 85 C.
* Both follower drains share one node, so the differential current cancels
* there and the switch resistance costs no bandwidth.
xpdp      drain   pd      vdd     vdd     sg13_lv_pmos    w=10u   l=0.5u    ng=2
xpdn      drain   pd      vdd     vdd     sg13_lv_pmos    w=10u   l=0.5u    ng=2

* gm/ID near 18 at 150 uA (first cut), when the -3 dB point sat near 2.5 GHz
* because the sink drain added about 45 fF to the mixer load.
* Each follower sits in its own isolbox with its bulk on its source, which
* removes the body effect (about 0.8 dB of chain gain) for the isosub junction
* on the output (about 4 % of bandwidth). The isolbox NWell is tied to the
* shared drain, not to vdd. With 1.6 V across it at ff and 85 C the kit's
* isolbox model let the operating point settle with both outputs at -0.29 V.
xfp       drain   fp      outp    outp    sg13_lv_nmos    w=40u   l=0.13u   ng=8
xfn       drain   fn      outn    outn    sg13_lv_nmos    w=40u   l=0.13u   ng=8
xisop     outp    drain   vss     isolbox   w=9u    l=9u
xison     outn    drain   vss     isolbox   w=9u    l=9u

* Sinks from vbf, about 113 uA each at tt. At vbn's density they were 60 um
* wide for 120 uA, and their drains loaded each output. Denser and 13 um wide,
* the macro gains 1.9 % of bandwidth and 0.2 dB of gain at tt and code 6
* (schematic), for 10 uA more in the vbf reference and 7 uA less in the sinks.
xsinkp    outp    vbf     vss     vss     sg13_lv_nmos    w=13u   l=0.26u   ng=4
xsinkn    outn    vbf     vss     vss     sg13_lv_nmos    w=13u   l=0.26u   ng=4

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
* bottom plates at 1 % of the MIM
xwbp      inp     vss     cparasitic  c=10f
xwbn      inn     vss     cparasitic  c=10f

* follower gates
xwgp      fp      vss     cparasitic  c=3f
xwgn      fn      vss     cparasitic  c=3f

* output pins toward the mixer
xwop      outp    vss     cparasitic  c=10f
xwon      outn    vss     cparasitic  c=10f

* shared follower drain
xwd       drain   vss     cparasitic  c=3f

.ends output_buffer
