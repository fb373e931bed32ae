* hemcurve_ictat

.subckt hemcurve_ictat vdda vss pbias pcasc pbias_c pcasc_c g13 igate

* q13 branch, loop gate brought out like the clamp's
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
xwpbiasc pbias_c vss cparasitic c=20f ; estimated wire load
xwpcascc pcasc_c vss cparasitic c=20f ; estimated wire load
xwg13 g13 vss cparasitic c=10f ; estimated wire load
xwigate igate vss cparasitic c=5f ; estimated wire load
xwnb nb vss cparasitic c=10f ; estimated wire load

.ends hemcurve_ictat
