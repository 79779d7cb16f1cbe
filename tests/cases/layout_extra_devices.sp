* ------------------------------------------------------------------------------
* layout_extra_devices.sp  gain core with common-mode loops on the bleeds
* ------------------------------------------------------------------------------

* The sizes of circuits/gain_core.sp with the bleed gates on vb1 and vb2 and
* a loop of xh1 and xh2 devices on each stage, for the layout only.

.subckt gain_core vdd vss inp inn outp outn pd pdb vbn vbp vtn vtp vcm settle settleb vb1 vb2
xref_1    vtail vbp   vdd   vdd sg13_lv_pmos w=2u     l=0.5u  ng=1
xref_2    vtail vbp   vdd   vdd sg13_lv_pmos w=2u     l=0.5u  ng=1
xrpair    vtail vcm   rtail vss sg13_lv_nmos w=3.84u  l=0.13u ng=2
xrtail    rtail vtail vss   vss sg13_lv_nmos w=10.6u  l=0.26u ng=2
xtail1_1  tail1 vtail vss   vss sg13_lv_nmos w=50u    l=0.26u ng=10
xtail1_2  tail1 vtail vss   vss sg13_lv_nmos w=50u    l=0.26u ng=10
xtail1_3  tail1 vtail vss   vss sg13_lv_nmos w=50u    l=0.26u ng=10
xtail1_4  tail1 vtail vss   vss sg13_lv_nmos w=50u    l=0.26u ng=10
xtail1_5  tail1 vtail vss   vss sg13_lv_nmos w=50u    l=0.26u ng=10
xtail1_6  tail1 vtail vss   vss sg13_lv_nmos w=50u    l=0.26u ng=10
xpair1p_1 x1n   inp   tail1 vss sg13_lv_nmos w=14.4u  l=0.13u ng=6
xpair1p_2 x1n   inp   tail1 vss sg13_lv_nmos w=14.4u  l=0.13u ng=6
xpair1p_3 x1n   inp   tail1 vss sg13_lv_nmos w=14.4u  l=0.13u ng=6
xpair1p_4 x1n   inp   tail1 vss sg13_lv_nmos w=14.4u  l=0.13u ng=6
xpair1n_1 x1p   inn   tail1 vss sg13_lv_nmos w=14.4u  l=0.13u ng=6
xpair1n_2 x1p   inn   tail1 vss sg13_lv_nmos w=14.4u  l=0.13u ng=6
xpair1n_3 x1p   inn   tail1 vss sg13_lv_nmos w=14.4u  l=0.13u ng=6
xpair1n_4 x1p   inn   tail1 vss sg13_lv_nmos w=14.4u  l=0.13u ng=6
xneut1p_1 x1p   inp   cap_cmim w=3.67u l=3.67u
xneut1n_1 x1n   inn   cap_cmim w=3.67u l=3.67u
xai1p_1   x1p   a1p   vdd   vdd sg13_lv_pmos w=2.86u  l=0.13u ng=2
xai1p_2   x1p   a1p   vdd   vdd sg13_lv_pmos w=2.86u  l=0.13u ng=2
xai1n_1   x1n   a1n   vdd   vdd sg13_lv_pmos w=2.86u  l=0.13u ng=2
xai1n_2   x1n   a1n   vdd   vdd sg13_lv_pmos w=2.86u  l=0.13u ng=2
xbleed1p_1 x1p  vb1   vdd   vdd sg13_lv_pmos w=11.54u l=0.5u  ng=4
xbleed1p_2 x1p  vb1   vdd   vdd sg13_lv_pmos w=11.54u l=0.5u  ng=4
xbleed1p_3 x1p  vb1   vdd   vdd sg13_lv_pmos w=11.54u l=0.5u  ng=4
xbleed1p_4 x1p  vb1   vdd   vdd sg13_lv_pmos w=11.54u l=0.5u  ng=4
xbleed1n_1 x1n  vb1   vdd   vdd sg13_lv_pmos w=11.54u l=0.5u  ng=4
xbleed1n_2 x1n  vb1   vdd   vdd sg13_lv_pmos w=11.54u l=0.5u  ng=4
xbleed1n_3 x1n  vb1   vdd   vdd sg13_lv_pmos w=11.54u l=0.5u  ng=4
xbleed1n_4 x1n  vb1   vdd   vdd sg13_lv_pmos w=11.54u l=0.5u  ng=4
xr1p_1    x1p   vrg1p a1p   vss sg13_lv_nmos w=5.4u   l=0.4u  ng=1
xr1p_2    x1p   vrg1p a1p   vss sg13_lv_nmos w=5.4u   l=0.4u  ng=1
xr1p_3    x1p   vrg1p a1p   vss sg13_lv_nmos w=5.4u   l=0.4u  ng=1
xr1n_1    x1n   vrg1n a1n   vss sg13_lv_nmos w=5.4u   l=0.4u  ng=1
xr1n_2    x1n   vrg1n a1n   vss sg13_lv_nmos w=5.4u   l=0.4u  ng=1
xr1n_3    x1n   vrg1n a1n   vss sg13_lv_nmos w=5.4u   l=0.4u  ng=1
xcg1p     vdd   a1p   cap_cmim w=3.3u l=3.3u
xcg1n     vdd   a1n   cap_cmim w=3.3u l=3.3u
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
xfixc     vfix  vcm   fixs  vss sg13_lv_nmos w=5u     l=0.26u ng=1
xfixn     fixs  vbn   vss   vss sg13_lv_nmos w=5u     l=0.26u ng=1
xfixd     vfix  vfix  vdd   vdd sg13_lv_pmos w=28u    l=1u    ng=14
xcc2p     g2p   x1p   cap_cmim w=25.8u l=25.8u
xcc2n     g2n   x1n   cap_cmim w=25.8u l=25.8u
xrb2p     g2p   vcm   vss   rppd w=0.5u l=77u
xrb2n     g2n   vcm   vss   rppd w=0.5u l=77u
xsn2p     g2p   settle  vcm vss sg13_lv_nmos w=1u     l=0.13u ng=1
xsp2p     g2p   settleb vcm vdd sg13_lv_pmos w=2u     l=0.13u ng=1
xsn2n     g2n   settle  vcm vss sg13_lv_nmos w=1u     l=0.13u ng=1
xsp2n     g2n   settleb vcm vdd sg13_lv_pmos w=2u     l=0.13u ng=1
xtail2_1  tail2 vtail vss   vss sg13_lv_nmos w=50u    l=0.26u ng=10
xtail2_2  tail2 vtail vss   vss sg13_lv_nmos w=50u    l=0.26u ng=10
xtail2_3  tail2 vtail vss   vss sg13_lv_nmos w=50u    l=0.26u ng=10
xtail2_4  tail2 vtail vss   vss sg13_lv_nmos w=50u    l=0.26u ng=10
xpair2p_1 outn  g2p   tail2 vss sg13_lv_nmos w=8.4u   l=0.13u ng=4
xpair2p_2 outn  g2p   tail2 vss sg13_lv_nmos w=8.4u   l=0.13u ng=4
xpair2p_3 outn  g2p   tail2 vss sg13_lv_nmos w=8.4u   l=0.13u ng=4
xpair2p_4 outn  g2p   tail2 vss sg13_lv_nmos w=8.4u   l=0.13u ng=4
xpair2n_1 outp  g2n   tail2 vss sg13_lv_nmos w=8.4u   l=0.13u ng=4
xpair2n_2 outp  g2n   tail2 vss sg13_lv_nmos w=8.4u   l=0.13u ng=4
xpair2n_3 outp  g2n   tail2 vss sg13_lv_nmos w=8.4u   l=0.13u ng=4
xpair2n_4 outp  g2n   tail2 vss sg13_lv_nmos w=8.4u   l=0.13u ng=4
xneut2p_1 outp  g2p   cap_cmim w=3.31u l=3.31u
xneut2n_1 outn  g2n   cap_cmim w=3.31u l=3.31u
xai2p_1   outp  a2p   vdd   vdd sg13_lv_pmos w=1.91u  l=0.13u ng=2
xai2p_2   outp  a2p   vdd   vdd sg13_lv_pmos w=1.91u  l=0.13u ng=2
xai2n_1   outn  a2n   vdd   vdd sg13_lv_pmos w=1.91u  l=0.13u ng=2
xai2n_2   outn  a2n   vdd   vdd sg13_lv_pmos w=1.91u  l=0.13u ng=2
xbleed2p_1 outp vb2   vdd   vdd sg13_lv_pmos w=7.69u  l=0.5u  ng=4
xbleed2p_2 outp vb2   vdd   vdd sg13_lv_pmos w=7.69u  l=0.5u  ng=4
xbleed2p_3 outp vb2   vdd   vdd sg13_lv_pmos w=7.69u  l=0.5u  ng=4
xbleed2p_4 outp vb2   vdd   vdd sg13_lv_pmos w=7.69u  l=0.5u  ng=4
xbleed2n_1 outn vb2   vdd   vdd sg13_lv_pmos w=7.69u  l=0.5u  ng=4
xbleed2n_2 outn vb2   vdd   vdd sg13_lv_pmos w=7.69u  l=0.5u  ng=4
xbleed2n_3 outn vb2   vdd   vdd sg13_lv_pmos w=7.69u  l=0.5u  ng=4
xbleed2n_4 outn vb2   vdd   vdd sg13_lv_pmos w=7.69u  l=0.5u  ng=4
xr2p_1    outp  vrg2p a2p   vss sg13_lv_nmos w=3.3u   l=0.4u  ng=1
xr2p_2    outp  vrg2p a2p   vss sg13_lv_nmos w=3.3u   l=0.4u  ng=1
xr2p_3    outp  vrg2p a2p   vss sg13_lv_nmos w=3.3u   l=0.4u  ng=1
xr2p_4    outp  vrg2p a2p   vss sg13_lv_nmos w=3.3u   l=0.4u  ng=1
xr2n_1    outn  vrg2n a2n   vss sg13_lv_nmos w=3.3u   l=0.4u  ng=1
xr2n_2    outn  vrg2n a2n   vss sg13_lv_nmos w=3.3u   l=0.4u  ng=1
xr2n_3    outn  vrg2n a2n   vss sg13_lv_nmos w=3.3u   l=0.4u  ng=1
xr2n_4    outn  vrg2n a2n   vss sg13_lv_nmos w=3.3u   l=0.4u  ng=1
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
xpu1p     a1p   pdb   vdd   vdd sg13_lv_pmos w=0.5u   l=0.13u ng=1
xpu1n     a1n   pdb   vdd   vdd sg13_lv_pmos w=0.5u   l=0.13u ng=1
xpu2p     a2p   pdb   vdd   vdd sg13_lv_pmos w=0.5u   l=0.13u ng=1
xpu2n     a2n   pdb   vdd   vdd sg13_lv_pmos w=0.5u   l=0.13u ng=1
xpufix    vfix  pdb   vdd   vdd sg13_lv_pmos w=0.5u   l=0.13u ng=1
xpd1p     vrg1p pd    vss   vss sg13_lv_nmos w=0.5u   l=0.5u  ng=1
xpd1n     vrg1n pd    vss   vss sg13_lv_nmos w=0.5u   l=0.5u  ng=1
xpd2p     vrg2p pd    vss   vss sg13_lv_nmos w=0.5u   l=0.5u  ng=1
xpd2n     vrg2n pd    vss   vss sg13_lv_nmos w=0.5u   l=0.5u  ng=1
xpdt      vtail pd    vss   vss sg13_lv_nmos w=0.5u   l=0.5u  ng=1
* common-mode loops on the bleeds, in the pattern the core may gain
xh1rp     x1p   cm1   vss   rppd w=0.5u l=20u
xh1rn     x1n   cm1   vss   rppd w=0.5u l=20u
xh1c      cm1   vss   cap_cmim w=4u l=4u
xh1p      vb1   cm1   hs1   vss sg13_lv_nmos w=2u   l=0.5u ng=2
xh1n      hd1   vcm   hs1   vss sg13_lv_nmos w=2u   l=0.5u ng=2
xh1t      hs1   vtail vss   vss sg13_lv_nmos w=2u   l=0.5u ng=1
xh1lp     vb1   vb1   vdd   vdd sg13_lv_pmos w=2u   l=0.5u ng=1
xh1ln     hd1   hd1   vdd   vdd sg13_lv_pmos w=2u   l=0.5u ng=1
xh2rp     outp  cm2   vss   rppd w=0.5u l=20u
xh2rn     outn  cm2   vss   rppd w=0.5u l=20u
xh2p      vb2   cm2   hs2   vss sg13_lv_nmos w=2u   l=0.5u ng=2
xh2n      hd2   vcm   hs2   vss sg13_lv_nmos w=2u   l=0.5u ng=2
xh2t      hs2   vtail vss   vss sg13_lv_nmos w=2u   l=0.5u ng=1
xh2lp     vb2   vb2   vdd   vdd sg13_lv_pmos w=2u   l=0.5u ng=1
xh2ln     hd2   hd2   vdd   vdd sg13_lv_pmos w=2u   l=0.5u ng=1
.ends gain_core
