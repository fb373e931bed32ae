* hemcurve_core

.subckt hemcurve_core vdda vss pbias pcasc pbias_c pcasc_c base2 emit2 c1a fgate g13 igate

* i_p mirror, reference leg on q2
xmp5 x5 pbias vdda vdda sg13_hv_pmos w=32u l=12u ng=4 as=10.88p ad=10.88p ps=66.72u pd=66.72u ; long main device for matching, about 0.8 v vsg at 1 ua
xmp43 pbias pcasc x5 vdda sg13_hv_pmos w=8u l=1u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u ; cascode, short, sits in r1 drop
xr1 pbias pcasc vss rhigh w=1u l=255u b=0 ; r1 times i_p about 0.35 v splits the vsg of mp5 between it and mp43
xmn2c pcasc vclamp c2 vss sg13_hv_nmos w=4u l=1u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u ; q2 collector clamp, gate follows emit2

* i_p mirror, q1 leg
xmp7 x7 pbias vdda vdda sg13_hv_pmos w=32u l=12u ng=4 as=10.88p ad=10.88p ps=66.72u pd=66.72u ; same as mp5
xmp44 c1a pcasc x7 vdda sg13_hv_pmos w=8u l=1u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u ; same as mp43
xmn1c c1a vclamp c1 vss sg13_hv_nmos w=4u l=1u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u ; same as mn2c so vce1 equals vce2

* clamp loop follower, gate brought out so the loop can be broken
xmnf vdda fgate base2 vss sg13_hv_nmos w=20u l=1u ng=1 as=8p ad=8p ps=40.8u pd=40.8u ; wide for low vgs, drives every base on base2
xcc c1a vss cap_cmim w=20u l=20u ; dominant pole of the clamp loop, 0.6 pf

* clamp bias, follows emit2 through base2
xmp9 x9 pbias vdda vdda sg13_hv_pmos w=8u l=12u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; quarter of i_p
xmp45 vclamp pcasc x9 vdda sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; cascode
xmncl vclamp vclamp base2 vss sg13_hv_nmos w=1u l=4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u ; four times denser than mn1c, collectors sit just above base2

* q1, four units
xq1a c1 base2 emit2 vss npn13G2 Nx=1 selft=0 ; unit, four make q1
xq1b c1 base2 emit2 vss npn13G2 Nx=1 selft=0 ; unit, four make q1
xq1c c1 base2 emit2 vss npn13G2 Nx=1 selft=0 ; unit, four make q1
xq1d c1 base2 emit2 vss npn13G2 Nx=1 selft=0 ; unit, four make q1

* q2, thirty-two units
xq2a c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, thirty-two make q2
xq2b c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, thirty-two make q2
xq2c c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, thirty-two make q2
xq2d c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, thirty-two make q2
xq2e c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, thirty-two make q2
xq2f c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, thirty-two make q2
xq2g c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, thirty-two make q2
xq2h c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, thirty-two make q2
xq2i c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, thirty-two make q2
xq2j c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, thirty-two make q2
xq2k c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, thirty-two make q2
xq2l c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, thirty-two make q2
xq2m c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, thirty-two make q2
xq2n c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, thirty-two make q2
xq2o c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, thirty-two make q2
xq2p c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, thirty-two make q2
xq2q c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, thirty-two make q2
xq2r c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, thirty-two make q2
xq2s c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, thirty-two make q2
xq2t c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, thirty-two make q2
xq2u c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, thirty-two make q2
xq2v c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, thirty-two make q2
xq2w c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, thirty-two make q2
xq2x c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, thirty-two make q2
xq2y c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, thirty-two make q2
xq2z c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, thirty-two make q2
xq2aa c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, thirty-two make q2
xq2ab c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, thirty-two make q2
xq2ac c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, thirty-two make q2
xq2ad c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, thirty-two make q2
xq2ae c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, thirty-two make q2
xq2af c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, thirty-two make q2

* r2, delta vbe over i_p
xr2a e2r r2x vss rppd w=2u l=105u b=0 ; quarter of r2
xr2b r2x r2y vss rppd w=2u l=105u b=0 ; quarter of r2
xr2c r2y r2z vss rppd w=2u l=105u b=0 ; quarter of r2
xr2d r2z emit2 vss rppd w=2u l=105u b=0 ; about 55 kohm for 1 ua at 27 c

* ictat branch, loop gate brought out like the clamp's
xmp11 x11 pbias vdda vdda sg13_hv_pmos w=8u l=12u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; quarter of i_p feeds q13
xmp46 g13 pcasc x11 vdda sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; cascode
xmn13c g13 v13 c13 vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; q13 collector clamp, copies mn13d
xq13a c13 nb vss vss npn13G2 Nx=1 selft=0 ; unit, two make q13
xq13b c13 nb vss vss npn13G2 Nx=1 selft=0 ; unit, two make q13
xmnic pcasc_c igate nb vss sg13_hv_nmos w=4u l=1u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u ; puts vbe13 across r7
xr7 nb vss vss rhigh w=1u l=950u b=0 ; rhigh, its tc flattens i_c
xcg13 g13 vss cap_cmim w=20u l=20u ; ictat loop pole, 0.6 pf

* q13 clamp bias, one vbe up so the collector follows the base
xmp13 x13 pbias vdda vdda sg13_hv_pmos w=8u l=12u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; one unit finger, a quarter of i_p
xmp48 v13 pcasc x13 vdda sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; cascode
xmn13d v13 v13 e14 vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same size and current as mn13c
xq14 e14 e14 vss vss npn13G2 Nx=1 selft=0 ; unit diode, about vbe of q13

* i_c mirror, reference leg
xmp12 x12 pbias_c vdda vdda sg13_hv_pmos w=16u l=12u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u ; half the i_p unit, 0.5 ua
xmp47 pbias_c pcasc_c x12 vdda sg13_hv_pmos w=4u l=1u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u ; cascode
xr1c pbias_c pcasc_c vss rhigh w=1u l=750u b=0 ; about 0.45 v at i_c keeps mp12 saturated when hot

* estimated wire loads
xwc1a c1a vss cparasitic c=15f ; estimated wire load
xwfgate fgate vss cparasitic c=10f ; estimated wire load
xwbase2 base2 vss cparasitic c=40f ; estimated wire load
xwemit2 emit2 vss cparasitic c=30f ; estimated wire load
xwpbias pbias vss cparasitic c=40f ; estimated wire load
xwpcasc pcasc vss cparasitic c=30f ; estimated wire load
xwpbiasc pbias_c vss cparasitic c=20f ; estimated wire load
xwpcascc pcasc_c vss cparasitic c=20f ; estimated wire load
xwg13 g13 vss cparasitic c=10f ; estimated wire load
xwigate igate vss cparasitic c=5f ; estimated wire load
xwnb nb vss cparasitic c=10f ; estimated wire load

.ends hemcurve_core
