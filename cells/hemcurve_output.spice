* hemcurve_output

.subckt hemcurve_output vdda vss pbias pcasc base2 ptap vptat vbg kick

* r3 and r4, fixed part of r_pt
xr3 ptap r34 vss rppd w=2u l=5u b=0 ; short, the ladder carries most of r_pt
xr4 r34 vptat vss rppd w=2u l=5u b=0 ; small, the ladder carries most of r_pt

* vbe multiplier, vbg = base2 - k vbe3
xq3a base2 base2 e3 vss npn13G2 Nx=1 selft=0 ; unit, two make q3
xq3b base2 base2 e3 vss npn13G2 Nx=1 selft=0 ; unit, two make q3
xr5 base2 vbg vss rppd w=1u l=96u b=0 ; k about 0.028, zero slope of the loaded vbg at 1.000 v
xr6 vbg e3 vss rppd w=1u l=3360u b=0 ; divider about 0.6 ua
xcout vbg vss cap_cmim w=26u l=26u ; 1 pf on the unbuffered output

* e3 sink, one i_p
xmpo xo pbias vdda vdda sg13_hv_pmos w=8u l=12u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; one unit finger, a quarter of i_p
xmpco no pcasc xo vdda sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; cascode
xmnro no no vss vss sg13_hv_nmos w=80u l=4u ng=2 as=27.2p ad=27.2p ps=161.36u pd=161.36u ; two fingers, sink reference
xmnso e3 no vss vss sg13_hv_nmos w=320u l=4u ng=8 as=108.8p ad=108.8p ps=645.44u pd=645.44u ; eight fingers, one i_p into e3

* start-up injection into the output branch
xrk kick base2 vss rppd w=1u l=40u b=0 ; limits the kick current

* estimated wire loads
xwvbg vbg vss cparasitic c=30f ; estimated wire load
xwe3 e3 vss cparasitic c=10f ; estimated wire load
xwptap ptap vss cparasitic c=10f ; estimated wire load

.ends hemcurve_output
