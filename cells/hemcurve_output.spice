* hemcurve_output

.subckt hemcurve_output vdda vss pbias pcasc base2 ptap vptat vbg kick

* r3 and r4, fixed part of r_pt
xr3 ptap r34 vss rppd w=2u l=5u b=0
xr4 r34 vptat vss rppd w=2u l=5u b=0
* small, the ladder carries most of r_pt

* vbe multiplier, vbg = base2 - k vbe3
xq3a base2 base2 e3 vss npn13G2 Nx=1 selft=0
xq3b base2 base2 e3 vss npn13G2 Nx=1 selft=0
xr5 base2 vbg vss rppd w=1u l=87u b=0
* k about 0.025, zero slope lands at 1.000 v
xr6 vbg e3 vss rppd w=1u l=3360u b=0
* divider about 0.6 ua
xcout vbg vss cap_cmim w=26u l=26u
* 1 pf on the unbuffered output

* e3 sink, one i_p
xmpo xo pbias vdda vdda sg13_hv_pmos w=2u l=4u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xmpco no pcasc xo vdda sg13_hv_pmos w=2u l=1u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xmnro no no vss vss sg13_hv_nmos w=2u l=8u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xmnso e3 no vss vss sg13_hv_nmos w=8u l=8u ng=1 as=3.2p ad=3.2p ps=17.6u pd=17.6u

* start-up injection into the output branch
xrk kick base2 vss rppd w=1u l=40u b=0
* limits the kick current

.ends hemcurve_output
