* ------------------------------------------------------------------------------
* gain_core.sp  two-stage active-inductor gain core
* ------------------------------------------------------------------------------

.subckt gain_core vdd vss inp inn outp outn pd pdb vbn vbp vtn vtp vcm settle settleb vb1 vg1 vb2 vg2

* ------------------------------------------------------------------------------
* Tail bias
* ------------------------------------------------------------------------------

* The tails sit at about VDsat (0.13 V at tt), where an L 0.26 mirror from the
* vbn diode loses a quarter of its current. A replica of tail and pair half,
* gated from vcm, sets vtail at the real tail VDS instead.

* reference, 2 x the vbp diode, 20 uA
xref_1    vtail vbp   vdd   vdd sg13_lv_pmos w=2u     l=0.5u  ng=1
xref_2    vtail vbp   vdd   vdd sg13_lv_pmos w=2u     l=0.5u  ng=1

* replica pair at pair density, 5.2 uA/um
xrpair    vtail vcm   rtail vss sg13_lv_nmos w=3.84u  l=0.13u ng=2

* replica tail, 6 % over 1/30 of tail 1 to offset the replica pair's lower VDS
xrtail    rtail vtail vss   vss sg13_lv_nmos w=10.6u  l=0.26u ng=2

* ------------------------------------------------------------------------------
* Stage 1
* ------------------------------------------------------------------------------

* tail, 600 uA x s(code), gm/ID 19.5 at 2.0 uA/um, L 0.26
xtail1_1  tail1 vtail vss   vss sg13_lv_nmos w=50u    l=0.26u ng=10
xtail1_2  tail1 vtail vss   vss sg13_lv_nmos w=50u    l=0.26u ng=10
xtail1_3  tail1 vtail vss   vss sg13_lv_nmos w=50u    l=0.26u ng=10
xtail1_4  tail1 vtail vss   vss sg13_lv_nmos w=50u    l=0.26u ng=10
xtail1_5  tail1 vtail vss   vss sg13_lv_nmos w=50u    l=0.26u ng=10
xtail1_6  tail1 vtail vss   vss sg13_lv_nmos w=50u    l=0.26u ng=10

* pair, gm/ID 16 at 5.1 uA/um, L 0.13, tt table. Two wide fingers a unit
* put less drain strip beside the source than six and gave 9 % more
* extracted bandwidth at tt.
xpair1p_1 x1n   inp   tail1 vss sg13_lv_nmos w=14.4u  l=0.13u ng=2
xpair1p_2 x1n   inp   tail1 vss sg13_lv_nmos w=14.4u  l=0.13u ng=2
xpair1p_3 x1n   inp   tail1 vss sg13_lv_nmos w=14.4u  l=0.13u ng=2
xpair1p_4 x1n   inp   tail1 vss sg13_lv_nmos w=14.4u  l=0.13u ng=2
xpair1n_1 x1p   inn   tail1 vss sg13_lv_nmos w=14.4u  l=0.13u ng=2
xpair1n_2 x1p   inn   tail1 vss sg13_lv_nmos w=14.4u  l=0.13u ng=2
xpair1n_3 x1p   inn   tail1 vss sg13_lv_nmos w=14.4u  l=0.13u ng=2
xpair1n_4 x1p   inn   tail1 vss sg13_lv_nmos w=14.4u  l=0.13u ng=2

* Neutralization by MIM from each gate to the opposite drain, 21 fF against
* the pair's Cgd of 0.44 fF/um (25 fF). The full 25 fF gave 1.3 % less
* bandwidth for 0.06 dB more gain. MOS devices with drain and source tied
* put their junctions on the output and cost 6 % of bandwidth.
xneut1p_1 x1p   inp   cap_cmim w=3.67u l=3.67u
xneut1n_1 x1n   inn   cap_cmim w=3.67u l=3.67u

* active inductor, 68 uA x s(code) at gm/ID 9, L 0.13
xai1p_1   x1p   a1p   vdd   vdd sg13_lv_pmos w=2.86u  l=0.13u ng=2
xai1p_2   x1p   a1p   vdd   vdd sg13_lv_pmos w=2.86u  l=0.13u ng=2
xai1n_1   x1n   a1n   vdd   vdd sg13_lv_pmos w=2.86u  l=0.13u ng=2
xai1n_2   x1n   a1n   vdd   vdd sg13_lv_pmos w=2.86u  l=0.13u ng=2

* Bleed, about 75 % of the branch at tt. Its gate vg1 is joined to vb1 at
* the top level, so that the stability bench can break the loop there, and
* vb1 comes from the stage's gain hold below, so the inductor current no longer carries the
* bleed's mirror error 3.3 times over. An even finger count puts the drains
* inside, with 14 % less junction on the output than ng=5. L is 0.2 um at the
* W/L of the former L 0.5 um, because the bleed's drain junction was a large
* share of the output node. The shorter bleed gave 11 % more bandwidth for
* 0.45 dB of gain (schematic, tt, code 5), and the loop holds its current.
xbleed1p_1 x1p  vg1   vdd   vdd sg13_lv_pmos w=4.62u  l=0.2u  ng=4
xbleed1p_2 x1p  vg1   vdd   vdd sg13_lv_pmos w=4.62u  l=0.2u  ng=4
xbleed1p_3 x1p  vg1   vdd   vdd sg13_lv_pmos w=4.62u  l=0.2u  ng=4
xbleed1p_4 x1p  vg1   vdd   vdd sg13_lv_pmos w=4.62u  l=0.2u  ng=4
xbleed1n_1 x1n  vg1   vdd   vdd sg13_lv_pmos w=4.62u  l=0.2u  ng=4
xbleed1n_2 x1n  vg1   vdd   vdd sg13_lv_pmos w=4.62u  l=0.2u  ng=4
xbleed1n_3 x1n  vg1   vdd   vdd sg13_lv_pmos w=4.62u  l=0.2u  ng=4
xbleed1n_4 x1n  vg1   vdd   vdd sg13_lv_pmos w=4.62u  l=0.2u  ng=4

* Gyrator resistor, about 4.4 kohm at code 8. Mr is three 6.74u/0.4u units,
* 8.1 um2 against the 8 um2 of Md. The held g_mp is higher at ss and cold, so
* Mr is 25 % wider than before the hold. With the untrimmed Md current from
* chained mirrors, the slow part's nominal cold peaking is 0.35 dB (schematic,
* code 11) and mean + 3 sd of 100 trimmed mismatch samples 1.17 dB
* (extracted, bench trimmed).
xr1p_1    x1p   vrg1p a1p   vss sg13_lv_nmos w=6.74u  l=0.4u  ng=1
xr1p_2    x1p   vrg1p a1p   vss sg13_lv_nmos w=6.74u  l=0.4u  ng=1
xr1p_3    x1p   vrg1p a1p   vss sg13_lv_nmos w=6.74u  l=0.4u  ng=1
xr1n_1    x1n   vrg1n a1n   vss sg13_lv_nmos w=6.74u  l=0.4u  ng=1
xr1n_2    x1n   vrg1n a1n   vss sg13_lv_nmos w=6.74u  l=0.4u  ng=1
xr1n_3    x1n   vrg1n a1n   vss sg13_lv_nmos w=6.74u  l=0.4u  ng=1

* added gate capacitance, 16 fF MIM to vdd
xcg1p     vdd   a1p   cap_cmim w=3.3u l=3.3u
xcg1n     vdd   a1n   cap_cmim w=3.3u l=3.3u

* Resistor reference, one a side. Each side copies I_R 1:1 from the vtp diode
* into its own Md, whose source is that side's output, so Md returns its
* current to the node that Mr sees and R follows neither a sense network nor
* the stage's differential offset. vtn stays in the port list but no sink
* copies it here. Md is two chains of two units, k1 = 3.7.
xsrc1p    vrg1p vtp   vdd   vdd sg13_lv_pmos w=4u     l=2u    ng=1
xfix1p    vrg1p vfix  vdd   vdd sg13_lv_pmos w=3.2u   l=1u    ng=1
xmd1p_1   vrg1p vrg1p m1pa  vss sg13_lv_nmos w=5u     l=0.4u  ng=1
xmd1p_2   m1pa  vrg1p x1p   vss sg13_lv_nmos w=5u     l=0.4u  ng=1
xmd1p_3   vrg1p vrg1p m1pb  vss sg13_lv_nmos w=5u     l=0.4u  ng=1
xmd1p_4   m1pb  vrg1p x1p   vss sg13_lv_nmos w=5u     l=0.4u  ng=1

xsrc1n    vrg1n vtp   vdd   vdd sg13_lv_pmos w=4u     l=2u    ng=1
xfix1n    vrg1n vfix  vdd   vdd sg13_lv_pmos w=3.2u   l=1u    ng=1
xmd1n_1   vrg1n vrg1n m1na  vss sg13_lv_nmos w=5u     l=0.4u  ng=1
xmd1n_2   m1na  vrg1n x1n   vss sg13_lv_nmos w=5u     l=0.4u  ng=1
xmd1n_3   vrg1n vrg1n m1nb  vss sg13_lv_nmos w=5u     l=0.4u  ng=1
xmd1n_4   m1nb  vrg1n x1n   vss sg13_lv_nmos w=5u     l=0.4u  ng=1

* Untrimmed part of the Md current, 1.1 uA from a vbn copy (core law). With
* I_R alone, R fell as 1/s(code) while g_mp rose as s^0.6, and the peaking at
* code 0 was 1 dB above code 15. With 1.1 uA added, R falls about as s^0.5 over the
* codes. Against 0.7 uA, with Mr narrowed to the same peaking at code 0 and
* -20 C, the typical part gains 0.3 % of bandwidth at code 7 and the slow
* part 1.7 % at code 15.
* The copy is cascoded from vcm, near the VDS of the vbn diode. Bare at
* 0.8 V it gave 40 % more at ff and 85 C. The PMOS mirror is kept at L = 1 um
* so its 0.7 pF of gate settles within 20 ns of pd falling. The copy is two
* chains of two units, as is the vbn diode, because its mismatch as one unit
* set a large share of the slow part's peaking spread (bias block).
xfixc     vfix  vcm   fixs  vss sg13_lv_nmos w=5u     l=0.26u ng=1
xfixn_1   fixs  vbn   fixa  vss sg13_lv_nmos w=5u     l=0.26u ng=1
xfixn_2   fixa  vbn   vss   vss sg13_lv_nmos w=5u     l=0.26u ng=1
xfixn_3   fixs  vbn   fixb  vss sg13_lv_nmos w=5u     l=0.26u ng=1
xfixn_4   fixb  vbn   vss   vss sg13_lv_nmos w=5u     l=0.26u ng=1
xfixd     vfix  vfix  vdd   vdd sg13_lv_pmos w=28u    l=1u    ng=14

* ------------------------------------------------------------------------------
* Interstage coupling
* ------------------------------------------------------------------------------

* 1.0 pF, bottom plate on stage 1. Against 82 fF of stage 2 input it loses
* 0.6 dB. 1.2 pF gave back 0.1 dB for 0.7 % of bandwidth.
xcc2p     g2p   x1p   cap_cmim w=25.8u l=25.8u
xcc2n     g2n   x1n   cap_cmim w=25.8u l=25.8u

* 40 kohm bias
xrb2p     g2p   vcm   vss   rppd w=0.5u l=77u
xrb2n     g2n   vcm   vss   rppd w=0.5u l=77u

* settle switches
xsn2p     g2p   settle  vcm vss sg13_lv_nmos w=1u     l=0.13u ng=1
xsp2p     g2p   settleb vcm vdd sg13_lv_pmos w=2u     l=0.13u ng=1
xsn2n     g2n   settle  vcm vss sg13_lv_nmos w=1u     l=0.13u ng=1
xsp2n     g2n   settleb vcm vdd sg13_lv_pmos w=2u     l=0.13u ng=1

* ------------------------------------------------------------------------------
* Stage 2
* ------------------------------------------------------------------------------

* tail, 400 uA x s(code), gm/ID 19.5
xtail2_1  tail2 vtail vss   vss sg13_lv_nmos w=50u    l=0.26u ng=10
xtail2_2  tail2 vtail vss   vss sg13_lv_nmos w=50u    l=0.26u ng=10
xtail2_3  tail2 vtail vss   vss sg13_lv_nmos w=50u    l=0.26u ng=10
xtail2_4  tail2 vtail vss   vss sg13_lv_nmos w=50u    l=0.26u ng=10

* Pair, 14 % denser than stage 1. Against 9.6u units it loads stage 1 with
* less capacitance and gave 1.1 % more bandwidth and 0.05 dB more gain, but
* its higher VGS leaves tail 2 about 8 mV below tail 1.
xpair2p_1 outn  g2p   tail2 vss sg13_lv_nmos w=8.4u   l=0.13u ng=2
xpair2p_2 outn  g2p   tail2 vss sg13_lv_nmos w=8.4u   l=0.13u ng=2
xpair2p_3 outn  g2p   tail2 vss sg13_lv_nmos w=8.4u   l=0.13u ng=2
xpair2p_4 outn  g2p   tail2 vss sg13_lv_nmos w=8.4u   l=0.13u ng=2
xpair2n_1 outp  g2n   tail2 vss sg13_lv_nmos w=8.4u   l=0.13u ng=2
xpair2n_2 outp  g2n   tail2 vss sg13_lv_nmos w=8.4u   l=0.13u ng=2
xpair2n_3 outp  g2n   tail2 vss sg13_lv_nmos w=8.4u   l=0.13u ng=2
xpair2n_4 outp  g2n   tail2 vss sg13_lv_nmos w=8.4u   l=0.13u ng=2

* Neutralization, 17 fF MIM against the pair's 15 fF of Cgd. Against an
* exact match it gave 0.9 % more bandwidth and 0.04 dB more gain for
* 0.07 dB more peaking.
xneut2p_1 outp  g2p   cap_cmim w=3.31u l=3.31u
xneut2n_1 outn  g2n   cap_cmim w=3.31u l=3.31u

* active inductor, 45 uA x s(code) at gm/ID 9
xai2p_1   outp  a2p   vdd   vdd sg13_lv_pmos w=1.91u  l=0.13u ng=2
xai2p_2   outp  a2p   vdd   vdd sg13_lv_pmos w=1.91u  l=0.13u ng=2
xai2n_1   outn  a2n   vdd   vdd sg13_lv_pmos w=1.91u  l=0.13u ng=2
xai2n_2   outn  a2n   vdd   vdd sg13_lv_pmos w=1.91u  l=0.13u ng=2

* bleed, held by the stage 2 loop as in stage 1
xbleed2p_1 outp vg2   vdd   vdd sg13_lv_pmos w=3.08u  l=0.2u  ng=4
xbleed2p_2 outp vg2   vdd   vdd sg13_lv_pmos w=3.08u  l=0.2u  ng=4
xbleed2p_3 outp vg2   vdd   vdd sg13_lv_pmos w=3.08u  l=0.2u  ng=4
xbleed2p_4 outp vg2   vdd   vdd sg13_lv_pmos w=3.08u  l=0.2u  ng=4
xbleed2n_1 outn vg2   vdd   vdd sg13_lv_pmos w=3.08u  l=0.2u  ng=4
xbleed2n_2 outn vg2   vdd   vdd sg13_lv_pmos w=3.08u  l=0.2u  ng=4
xbleed2n_3 outn vg2   vdd   vdd sg13_lv_pmos w=3.08u  l=0.2u  ng=4
xbleed2n_4 outn vg2   vdd   vdd sg13_lv_pmos w=3.08u  l=0.2u  ng=4

* Gyrator resistor, about 7.4 kohm at code 8, AI gate capacitance only. 19 %
* wider than before the hold, against 25 % in stage 1, so that the output,
* where inductance buys the most bandwidth, takes part of the slow part's
* peaking margin.
xr2p_1    outp  vrg2p a2p   vss sg13_lv_nmos w=3.91u  l=0.4u  ng=1
xr2p_2    outp  vrg2p a2p   vss sg13_lv_nmos w=3.91u  l=0.4u  ng=1
xr2p_3    outp  vrg2p a2p   vss sg13_lv_nmos w=3.91u  l=0.4u  ng=1
xr2p_4    outp  vrg2p a2p   vss sg13_lv_nmos w=3.91u  l=0.4u  ng=1
xr2n_1    outn  vrg2n a2n   vss sg13_lv_nmos w=3.91u  l=0.4u  ng=1
xr2n_2    outn  vrg2n a2n   vss sg13_lv_nmos w=3.91u  l=0.4u  ng=1
xr2n_3    outn  vrg2n a2n   vss sg13_lv_nmos w=3.91u  l=0.4u  ng=1
xr2n_4    outn  vrg2n a2n   vss sg13_lv_nmos w=3.91u  l=0.4u  ng=1

* resistor reference, as in stage 1, k2 = 2.9
xsrc2p    vrg2p vtp   vdd   vdd sg13_lv_pmos w=4u     l=2u    ng=1
xfix2p    vrg2p vfix  vdd   vdd sg13_lv_pmos w=3.2u   l=1u    ng=1
xmd2p_1   vrg2p vrg2p m2pa  vss sg13_lv_nmos w=5u     l=0.4u  ng=1
xmd2p_2   m2pa  vrg2p outp  vss sg13_lv_nmos w=5u     l=0.4u  ng=1
xmd2p_3   vrg2p vrg2p m2pb  vss sg13_lv_nmos w=5u     l=0.4u  ng=1
xmd2p_4   m2pb  vrg2p outp  vss sg13_lv_nmos w=5u     l=0.4u  ng=1

xsrc2n    vrg2n vtp   vdd   vdd sg13_lv_pmos w=4u     l=2u    ng=1
xfix2n    vrg2n vfix  vdd   vdd sg13_lv_pmos w=3.2u   l=1u    ng=1
xmd2n_1   vrg2n vrg2n m2na  vss sg13_lv_nmos w=5u     l=0.4u  ng=1
xmd2n_2   m2na  vrg2n outn  vss sg13_lv_nmos w=5u     l=0.4u  ng=1
xmd2n_3   vrg2n vrg2n m2nb  vss sg13_lv_nmos w=5u     l=0.4u  ng=1
xmd2n_4   m2nb  vrg2n outn  vss sg13_lv_nmos w=5u     l=0.4u  ng=1

* ------------------------------------------------------------------------------
* Gain hold
* ------------------------------------------------------------------------------

* Each stage's bleed is set by a current loop that holds the inductor current
* at a share of the half-tail current. Sense PMOS on the inductor gates (the
* output level at DC, so nothing loads the outputs) copy 0.175 of each AI
* device in stage 1 and 0.26 in stage 2. A tail copy cascoded from vcm, at
* the tail's own VDS, takes its share back, and the rest runs in xh1d and is
* mirrored into the bleeds (53:1 from a 1.5:1 sense mirror in stage 1, 40:1
* from 1:1 in stage 2, so the bleed gates slew fast enough after enable).
* Loop gain is 3 to 6 (bench stability), which cuts the bleed error four
* to seven times. A copy of I_R adds a temperature term, so the
* share falls as the pair's gm/ID falls with heat. The core's own row, 23.2
* dB at ss, 1.08 V, -20 C and code 8, sets the share: the tail copies are 1 %
* wider than at 23.35 dB there (a 3 % step gave 0.75 % of bandwidth at tt).

* stage 1, share 0.20 to 0.26 at code 5, falling with heat
xh1sp     hs1   a1p   vdd   vdd sg13_lv_pmos w=0.5u   l=0.13u ng=1
xh1sn     hs1   a1n   vdd   vdd sg13_lv_pmos w=0.5u   l=0.13u ng=1
xh1i      hs1   vtp   vdd   vdd sg13_lv_pmos w=12u    l=2u    ng=1
xh1tc     hs1   vcm   h1c   vss sg13_lv_nmos w=2.1u   l=0.13u ng=1
xh1t      h1c   vtail vss   vss sg13_lv_nmos w=4.34u  l=0.26u ng=1
xh1d      hs1   hs1   vss   vss sg13_lv_nmos w=1u     l=1u    ng=1
xh1m      vb1   hs1   vss   vss sg13_lv_nmos w=1.5u   l=1u    ng=1
xh1b      vb1   vb1   vdd   vdd sg13_lv_pmos w=0.69u  l=0.2u  ng=1

* stage 2, share 0.25 to 0.32 at code 5; the sense is 0.5 um wide because
* narrower ones left Metal1 under its least area
xh2sp     hs2   a2p   vdd   vdd sg13_lv_pmos w=0.5u   l=0.13u ng=1
xh2sn     hs2   a2n   vdd   vdd sg13_lv_pmos w=0.5u   l=0.13u ng=1
xh2i      hs2   vtp   vdd   vdd sg13_lv_pmos w=11.7u  l=2u    ng=1
xh2tc     hs2   vcm   h2c   vss sg13_lv_nmos w=1.95u  l=0.13u ng=1
xh2t      h2c   vtail vss   vss sg13_lv_nmos w=4.65u  l=0.26u ng=1
xh2d      hs2   hs2   vss   vss sg13_lv_nmos w=0.7u   l=1u    ng=1
xh2m      vb2   hs2   vss   vss sg13_lv_nmos w=0.7u   l=1u    ng=1
xh2b      vb2   vb2   vdd   vdd sg13_lv_pmos w=0.62u  l=0.2u  ng=1

* Bleed gates held in the settle window, because the loop alone slews them
* from vdd with a few uA. The level is a replica of each bleed master at
* twice the master's final current, (tail - 2 x inductor) / 53.6 in stage 1
* and / 40 in stage 2, copied from vbp as the tails are, so it follows code,
* process and temperature. vbp itself was a diode at L 0.5 um, off the
* bleeds' level, and the loops pulled it 83 mV low in the window.
xh1wn     vb1   settle  vw1   vss sg13_lv_nmos w=1u     l=0.13u ng=1
xh1wp     vb1   settleb vw1   vdd sg13_lv_pmos w=2u     l=0.13u ng=1
xh2wn     vb2   settle  vw2   vss sg13_lv_nmos w=1u     l=0.13u ng=1
xh2wp     vb2   settleb vw2   vdd sg13_lv_pmos w=2u     l=0.13u ng=1

* stage 1 window level, 17.3 uA x s, 1.73 x the vbp diode
xh1wi     w1i   vbp   vdd   vdd sg13_lv_pmos w=3.46u  l=0.5u  ng=2
xh1ws     w1n   settleb w1i vdd sg13_lv_pmos w=2u     l=0.13u ng=1
xh1wm     w1n   w1n   vss   vss sg13_lv_nmos w=6u     l=1u    ng=2
xh1wt     vw1   w1n   vss   vss sg13_lv_nmos w=6u     l=1u    ng=2
xh1wd     vw1   vw1   vdd   vdd sg13_lv_pmos w=1.38u  l=0.2u  ng=2

* stage 2 window level, 15.5 uA x s, 1.55 x the vbp diode
xh2wi     w2i   vbp   vdd   vdd sg13_lv_pmos w=3.1u   l=0.5u  ng=2
xh2ws     w2n   settleb w2i vdd sg13_lv_pmos w=2u     l=0.13u ng=1
xh2wm     w2n   w2n   vss   vss sg13_lv_nmos w=6u     l=1u    ng=2
xh2wt     vw2   w2n   vss   vss sg13_lv_nmos w=6u     l=1u    ng=2
xh2wd     vw2   vw2   vdd   vdd sg13_lv_pmos w=1.24u  l=0.2u  ng=2

* Gate capacitors on the bleed lines, to vdd. The bleeds at L 0.2 um left
* about 50 fF on vg1, which put the loop's unity gain near 160 MHz with
* 40 deg at code 0.
xh1cap    vdd   vg1   vdd   vdd sg13_lv_pmos w=10u    l=2u    ng=2
xh2cap    vdd   vg2   vdd   vdd sg13_lv_pmos w=6.6u   l=2u    ng=2

* hold off
xh1off    vb1   pdb   vdd   vdd sg13_lv_pmos w=0.5u   l=0.13u ng=1
xh2off    vb2   pdb   vdd   vdd sg13_lv_pmos w=0.5u   l=0.13u ng=1
xh1pd     hs1   pd    vss   vss sg13_lv_nmos w=0.5u   l=0.5u  ng=1
xh2pd     hs2   pd    vss   vss sg13_lv_nmos w=0.5u   l=0.5u  ng=1

* ------------------------------------------------------------------------------
* Power-down clamps
* ------------------------------------------------------------------------------

* inductor gates to vdd
xpu1p     a1p   pdb   vdd   vdd sg13_lv_pmos w=0.5u   l=0.13u ng=1
xpu1n     a1n   pdb   vdd   vdd sg13_lv_pmos w=0.5u   l=0.13u ng=1
xpu2p     a2p   pdb   vdd   vdd sg13_lv_pmos w=0.5u   l=0.13u ng=1
xpu2n     a2n   pdb   vdd   vdd sg13_lv_pmos w=0.5u   l=0.13u ng=1
xpufix    vfix  pdb   vdd   vdd sg13_lv_pmos w=0.5u   l=0.13u ng=1

* Mr gates and vtail to vss, the untrimmed source gate to vdd
xpd1p     vrg1p pd    vss   vss sg13_lv_nmos w=0.5u   l=0.5u  ng=1
xpd1n     vrg1n pd    vss   vss sg13_lv_nmos w=0.5u   l=0.5u  ng=1
xpd2p     vrg2p pd    vss   vss sg13_lv_nmos w=0.5u   l=0.5u  ng=1
xpd2n     vrg2n pd    vss   vss sg13_lv_nmos w=0.5u   l=0.5u  ng=1
xpdt      vtail pd    vss   vss sg13_lv_nmos w=0.5u   l=0.5u  ng=1

* The core is drawn, so its wire loads come from the extracted layout.

.ends gain_core
