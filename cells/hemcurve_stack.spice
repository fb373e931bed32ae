* hemcurve_stack

.subckt hemcurve_stack vdda vss pbias pcasc pbias_c pcasc_c base2 vptat

* dense device feeds, half of i_p each
xmpa1 xa1 pbias vdda vdda sg13_hv_pmos w=16u l=12u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u ; two unit fingers, half of i_p
xmpca1 b1 pcasc xa1 vdda sg13_hv_pmos w=4u l=1u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u ; cascode
xmpa2 xa2 pbias vdda vdda sg13_hv_pmos w=16u l=12u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u ; two unit fingers, half of i_p
xmpca2 b2 pcasc xa2 vdda sg13_hv_pmos w=4u l=1u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u ; cascode
xmpa3 xa3 pbias vdda vdda sg13_hv_pmos w=16u l=12u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u ; two unit fingers, half of i_p
xmpca3 b3 pcasc xa3 vdda sg13_hv_pmos w=4u l=1u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u ; cascode

* pedestal feed, half of i_p
xmpp xp pbias vdda vdda sg13_hv_pmos w=16u l=12u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u ; two unit fingers, half of i_p
xmpcp n0 pcasc xp vdda sg13_hv_pmos w=4u l=1u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u ; cascode

* sink references, one i_p and twice i_c, large for matching
xmpr xr pbias vdda vdda sg13_hv_pmos w=32u l=12u ng=4 as=10.88p ad=10.88p ps=66.72u pd=66.72u ; four unit fingers, one i_p
xmpcr np pcasc xr vdda sg13_hv_pmos w=8u l=1u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u ; cascode
xmnrp np np vss vss sg13_hv_nmos w=320u l=4u ng=8 as=108.8p ad=108.8p ps=645.44u pd=645.44u ; eight fingers of 40u by 4u, large for matching of the sinks
xmpq xq pbias_c vdda vdda sg13_hv_pmos w=32u l=12u ng=4 as=10.88p ad=10.88p ps=66.72u pd=66.72u ; four unit fingers from pbias_c, twice i_c
xmpcq nc pcasc_c xq vdda sg13_hv_pmos w=8u l=1u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u ; cascode
xmnrc nc nc vss vss sg13_hv_nmos w=320u l=4u ng=8 as=108.8p ad=108.8p ps=645.44u pd=645.44u ; eight fingers of 40u by 4u, large for matching of the sinks

* pedestal, lifts every sink out of triode
xr8a n0 r8x vss rppd w=2u l=440u b=0 ; quarter of the 230 kohm pedestal
xr8b r8x r8y vss rppd w=2u l=440u b=0 ; quarter of the 230 kohm pedestal
xr8c r8y r8z vss rppd w=2u l=440u b=0 ; quarter of the 230 kohm pedestal
xr8d r8z vss vss rppd w=2u l=440u b=0 ; quarter of the 230 kohm pedestal

* pair one
xqa1a b1 b1 n0 vss npn13G2 Nx=1 selft=0 ; unit, two make the dense device
xqa1b b1 b1 n0 vss npn13G2 Nx=1 selft=0 ; unit, two make the dense device
xqb1a base2 b1 n1 vss npn13G2 Nx=1 selft=0 ; unit, sixteen make the sparse device
xqb1b base2 b1 n1 vss npn13G2 Nx=1 selft=0 ; unit, sixteen make the sparse device
xqb1c base2 b1 n1 vss npn13G2 Nx=1 selft=0 ; unit, sixteen make the sparse device
xqb1d base2 b1 n1 vss npn13G2 Nx=1 selft=0 ; unit, sixteen make the sparse device
xqb1e base2 b1 n1 vss npn13G2 Nx=1 selft=0 ; unit, sixteen make the sparse device
xqb1f base2 b1 n1 vss npn13G2 Nx=1 selft=0 ; unit, sixteen make the sparse device
xqb1g base2 b1 n1 vss npn13G2 Nx=1 selft=0 ; unit, sixteen make the sparse device
xqb1h base2 b1 n1 vss npn13G2 Nx=1 selft=0 ; unit, sixteen make the sparse device
xqb1i base2 b1 n1 vss npn13G2 Nx=1 selft=0 ; unit, sixteen make the sparse device
xqb1j base2 b1 n1 vss npn13G2 Nx=1 selft=0 ; unit, sixteen make the sparse device
xqb1k base2 b1 n1 vss npn13G2 Nx=1 selft=0 ; unit, sixteen make the sparse device
xqb1l base2 b1 n1 vss npn13G2 Nx=1 selft=0 ; unit, sixteen make the sparse device
xqb1m base2 b1 n1 vss npn13G2 Nx=1 selft=0 ; unit, sixteen make the sparse device
xqb1n base2 b1 n1 vss npn13G2 Nx=1 selft=0 ; unit, sixteen make the sparse device
xqb1o base2 b1 n1 vss npn13G2 Nx=1 selft=0 ; unit, sixteen make the sparse device
xqb1p base2 b1 n1 vss npn13G2 Nx=1 selft=0 ; unit, sixteen make the sparse device

* pair two
xqa2a b2 b2 n1 vss npn13G2 Nx=1 selft=0 ; unit, two make the dense device
xqa2b b2 b2 n1 vss npn13G2 Nx=1 selft=0 ; unit, two make the dense device
xqb2a base2 b2 n2 vss npn13G2 Nx=1 selft=0 ; unit, sixteen make the sparse device
xqb2b base2 b2 n2 vss npn13G2 Nx=1 selft=0 ; unit, sixteen make the sparse device
xqb2c base2 b2 n2 vss npn13G2 Nx=1 selft=0 ; unit, sixteen make the sparse device
xqb2d base2 b2 n2 vss npn13G2 Nx=1 selft=0 ; unit, sixteen make the sparse device
xqb2e base2 b2 n2 vss npn13G2 Nx=1 selft=0 ; unit, sixteen make the sparse device
xqb2f base2 b2 n2 vss npn13G2 Nx=1 selft=0 ; unit, sixteen make the sparse device
xqb2g base2 b2 n2 vss npn13G2 Nx=1 selft=0 ; unit, sixteen make the sparse device
xqb2h base2 b2 n2 vss npn13G2 Nx=1 selft=0 ; unit, sixteen make the sparse device
xqb2i base2 b2 n2 vss npn13G2 Nx=1 selft=0 ; unit, sixteen make the sparse device
xqb2j base2 b2 n2 vss npn13G2 Nx=1 selft=0 ; unit, sixteen make the sparse device
xqb2k base2 b2 n2 vss npn13G2 Nx=1 selft=0 ; unit, sixteen make the sparse device
xqb2l base2 b2 n2 vss npn13G2 Nx=1 selft=0 ; unit, sixteen make the sparse device
xqb2m base2 b2 n2 vss npn13G2 Nx=1 selft=0 ; unit, sixteen make the sparse device
xqb2n base2 b2 n2 vss npn13G2 Nx=1 selft=0 ; unit, sixteen make the sparse device
xqb2o base2 b2 n2 vss npn13G2 Nx=1 selft=0 ; unit, sixteen make the sparse device
xqb2p base2 b2 n2 vss npn13G2 Nx=1 selft=0 ; unit, sixteen make the sparse device

* pair three
xqa3a b3 b3 n2 vss npn13G2 Nx=1 selft=0 ; unit, two make the dense device
xqa3b b3 b3 n2 vss npn13G2 Nx=1 selft=0 ; unit, two make the dense device
xqb3a base2 b3 vptat vss npn13G2 Nx=1 selft=0 ; unit, sixteen make the sparse device
xqb3b base2 b3 vptat vss npn13G2 Nx=1 selft=0 ; unit, sixteen make the sparse device
xqb3c base2 b3 vptat vss npn13G2 Nx=1 selft=0 ; unit, sixteen make the sparse device
xqb3d base2 b3 vptat vss npn13G2 Nx=1 selft=0 ; unit, sixteen make the sparse device
xqb3e base2 b3 vptat vss npn13G2 Nx=1 selft=0 ; unit, sixteen make the sparse device
xqb3f base2 b3 vptat vss npn13G2 Nx=1 selft=0 ; unit, sixteen make the sparse device
xqb3g base2 b3 vptat vss npn13G2 Nx=1 selft=0 ; unit, sixteen make the sparse device
xqb3h base2 b3 vptat vss npn13G2 Nx=1 selft=0 ; unit, sixteen make the sparse device
xqb3i base2 b3 vptat vss npn13G2 Nx=1 selft=0 ; unit, sixteen make the sparse device
xqb3j base2 b3 vptat vss npn13G2 Nx=1 selft=0 ; unit, sixteen make the sparse device
xqb3k base2 b3 vptat vss npn13G2 Nx=1 selft=0 ; unit, sixteen make the sparse device
xqb3l base2 b3 vptat vss npn13G2 Nx=1 selft=0 ; unit, sixteen make the sparse device
xqb3m base2 b3 vptat vss npn13G2 Nx=1 selft=0 ; unit, sixteen make the sparse device
xqb3n base2 b3 vptat vss npn13G2 Nx=1 selft=0 ; unit, sixteen make the sparse device
xqb3o base2 b3 vptat vss npn13G2 Nx=1 selft=0 ; unit, sixteen make the sparse device
xqb3p base2 b3 vptat vss npn13G2 Nx=1 selft=0 ; unit, sixteen make the sparse device

* sinks, next dense feed plus the sparse current
* weak inversion keeps vdsat near 80 mv, so the sinks hold their ratio at 0.2 v
xmns1p n1 np vss vss sg13_hv_nmos w=280u l=4u ng=7 as=95.2p ad=95.2p ps=564.76u pd=564.76u ; seven fingers, 0.875 ua: next dense feed plus the sparse current
xmns1c n1 nc vss vss sg13_hv_nmos w=40u l=4u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u ; one finger of i_c
xmns2p n2 np vss vss sg13_hv_nmos w=280u l=4u ng=7 as=95.2p ad=95.2p ps=564.76u pd=564.76u ; same as mns1p
xmns2c n2 nc vss vss sg13_hv_nmos w=40u l=4u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u ; one finger of i_c

* top sink also returns the r_pt current
xmns3p vptat np vss vss sg13_hv_nmos w=760u l=4u ng=19 as=258.4p ad=258.4p ps=1532.92u pd=1532.92u ; nineteen fingers, returns the r_pt current
xmns3c vptat nc vss vss sg13_hv_nmos w=40u l=4u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u ; one finger of i_c

* estimated wire loads
xwvptat vptat vss cparasitic c=20f ; estimated wire load
xwn0 n0 vss cparasitic c=10f ; estimated wire load
xwn1 n1 vss cparasitic c=10f ; estimated wire load
xwn2 n2 vss cparasitic c=10f ; estimated wire load
xwnp np vss cparasitic c=15f ; estimated wire load
xwnc nc vss cparasitic c=10f ; estimated wire load

.ends hemcurve_stack
