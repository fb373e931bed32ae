* hemcurve_stack

.subckt hemcurve_stack vdda vss pbias pcasc pbias_c pcasc_c base2 vptat

* dense device feeds, half of i_p each
xmpa1 xa1 pbias vdda vdda sg13_hv_pmos w=8u l=8u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u
xmpca1 b1 pcasc xa1 vdda sg13_hv_pmos w=4u l=1u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
xmpa2 xa2 pbias vdda vdda sg13_hv_pmos w=8u l=8u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u
xmpca2 b2 pcasc xa2 vdda sg13_hv_pmos w=4u l=1u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
xmpa3 xa3 pbias vdda vdda sg13_hv_pmos w=8u l=8u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u
xmpca3 b3 pcasc xa3 vdda sg13_hv_pmos w=4u l=1u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u

* pedestal feed, half of i_p
xmpp xp pbias vdda vdda sg13_hv_pmos w=8u l=8u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u
xmpcp n0 pcasc xp vdda sg13_hv_pmos w=4u l=1u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u

* sink references, one i_p and twice i_c, large for matching
xmpr xr pbias vdda vdda sg13_hv_pmos w=16u l=8u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u
xmpcr np pcasc xr vdda sg13_hv_pmos w=8u l=1u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u
xmnrp np np vss vss sg13_hv_nmos w=80u l=2u ng=8 as=27.2p ad=27.2p ps=165.4u pd=165.4u
* weak inversion keeps vdsat near 80 mv
xmpq xq pbias_c vdda vdda sg13_hv_pmos w=16u l=8u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u
xmpcq nc pcasc_c xq vdda sg13_hv_pmos w=8u l=1u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u
xmnrc nc nc vss vss sg13_hv_nmos w=80u l=2u ng=8 as=27.2p ad=27.2p ps=165.4u pd=165.4u

* pedestal, lifts every sink out of triode
xr8a n0 r8x vss rppd w=2u l=377u b=0
xr8b r8x r8y vss rppd w=2u l=377u b=0
xr8c r8y r8z vss rppd w=2u l=377u b=0
xr8d r8z vss vss rppd w=2u l=377u b=0
* about 200 kohm, ptat drop with i_p

* pair one
xqa1a b1 b1 n0 vss npn13G2 Nx=1 selft=0
xqa1b b1 b1 n0 vss npn13G2 Nx=1 selft=0
xqb1a base2 b1 n1 vss npn13G2 Nx=1 selft=0
xqb1b base2 b1 n1 vss npn13G2 Nx=1 selft=0
xqb1c base2 b1 n1 vss npn13G2 Nx=1 selft=0
xqb1d base2 b1 n1 vss npn13G2 Nx=1 selft=0
xqb1e base2 b1 n1 vss npn13G2 Nx=1 selft=0
xqb1f base2 b1 n1 vss npn13G2 Nx=1 selft=0
xqb1g base2 b1 n1 vss npn13G2 Nx=1 selft=0
xqb1h base2 b1 n1 vss npn13G2 Nx=1 selft=0
xqb1i base2 b1 n1 vss npn13G2 Nx=1 selft=0
xqb1j base2 b1 n1 vss npn13G2 Nx=1 selft=0
xqb1k base2 b1 n1 vss npn13G2 Nx=1 selft=0
xqb1l base2 b1 n1 vss npn13G2 Nx=1 selft=0
xqb1m base2 b1 n1 vss npn13G2 Nx=1 selft=0
xqb1n base2 b1 n1 vss npn13G2 Nx=1 selft=0
xqb1o base2 b1 n1 vss npn13G2 Nx=1 selft=0
xqb1p base2 b1 n1 vss npn13G2 Nx=1 selft=0

* pair two
xqa2a b2 b2 n1 vss npn13G2 Nx=1 selft=0
xqa2b b2 b2 n1 vss npn13G2 Nx=1 selft=0
xqb2a base2 b2 n2 vss npn13G2 Nx=1 selft=0
xqb2b base2 b2 n2 vss npn13G2 Nx=1 selft=0
xqb2c base2 b2 n2 vss npn13G2 Nx=1 selft=0
xqb2d base2 b2 n2 vss npn13G2 Nx=1 selft=0
xqb2e base2 b2 n2 vss npn13G2 Nx=1 selft=0
xqb2f base2 b2 n2 vss npn13G2 Nx=1 selft=0
xqb2g base2 b2 n2 vss npn13G2 Nx=1 selft=0
xqb2h base2 b2 n2 vss npn13G2 Nx=1 selft=0
xqb2i base2 b2 n2 vss npn13G2 Nx=1 selft=0
xqb2j base2 b2 n2 vss npn13G2 Nx=1 selft=0
xqb2k base2 b2 n2 vss npn13G2 Nx=1 selft=0
xqb2l base2 b2 n2 vss npn13G2 Nx=1 selft=0
xqb2m base2 b2 n2 vss npn13G2 Nx=1 selft=0
xqb2n base2 b2 n2 vss npn13G2 Nx=1 selft=0
xqb2o base2 b2 n2 vss npn13G2 Nx=1 selft=0
xqb2p base2 b2 n2 vss npn13G2 Nx=1 selft=0

* pair three
xqa3a b3 b3 n2 vss npn13G2 Nx=1 selft=0
xqa3b b3 b3 n2 vss npn13G2 Nx=1 selft=0
xqb3a base2 b3 vptat vss npn13G2 Nx=1 selft=0
xqb3b base2 b3 vptat vss npn13G2 Nx=1 selft=0
xqb3c base2 b3 vptat vss npn13G2 Nx=1 selft=0
xqb3d base2 b3 vptat vss npn13G2 Nx=1 selft=0
xqb3e base2 b3 vptat vss npn13G2 Nx=1 selft=0
xqb3f base2 b3 vptat vss npn13G2 Nx=1 selft=0
xqb3g base2 b3 vptat vss npn13G2 Nx=1 selft=0
xqb3h base2 b3 vptat vss npn13G2 Nx=1 selft=0
xqb3i base2 b3 vptat vss npn13G2 Nx=1 selft=0
xqb3j base2 b3 vptat vss npn13G2 Nx=1 selft=0
xqb3k base2 b3 vptat vss npn13G2 Nx=1 selft=0
xqb3l base2 b3 vptat vss npn13G2 Nx=1 selft=0
xqb3m base2 b3 vptat vss npn13G2 Nx=1 selft=0
xqb3n base2 b3 vptat vss npn13G2 Nx=1 selft=0
xqb3o base2 b3 vptat vss npn13G2 Nx=1 selft=0
xqb3p base2 b3 vptat vss npn13G2 Nx=1 selft=0

* sinks, next dense feed plus the sparse current
xmns1p n1 np vss vss sg13_hv_nmos w=70u l=2u ng=7 as=23.8p ad=23.8p ps=144.8u pd=144.8u
xmns1c n1 nc vss vss sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmns2p n2 np vss vss sg13_hv_nmos w=70u l=2u ng=7 as=23.8p ad=23.8p ps=144.8u pd=144.8u
xmns2c n2 nc vss vss sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* top sink also returns the r_pt current
xmns3p vptat np vss vss sg13_hv_nmos w=190u l=2u ng=19 as=64.6p ad=64.6p ps=392.9u pd=392.9u
xmns3c vptat nc vss vss sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* estimated wire loads
xwvptat vptat vss cparasitic c=20f
xwn0 n0 vss cparasitic c=10f
xwn1 n1 vss cparasitic c=10f
xwn2 n2 vss cparasitic c=10f
xwnp np vss cparasitic c=15f
xwnc nc vss cparasitic c=10f

.ends hemcurve_stack
