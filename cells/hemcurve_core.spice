* hemcurve_core

.subckt hemcurve_core vdda vss pbias pcasc base2 emit2 c1a fgate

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

* q1, sixteen units, enough to bring the spread of delta vbe inside the trim reach
xq1a c1 base2 emit2 vss npn13G2 Nx=1 selft=0 ; unit, sixteen make q1
xq1b c1 base2 emit2 vss npn13G2 Nx=1 selft=0 ; unit, sixteen make q1
xq1c c1 base2 emit2 vss npn13G2 Nx=1 selft=0 ; unit, sixteen make q1
xq1d c1 base2 emit2 vss npn13G2 Nx=1 selft=0 ; unit, sixteen make q1
xq1e c1 base2 emit2 vss npn13G2 Nx=1 selft=0 ; unit, sixteen make q1
xq1f c1 base2 emit2 vss npn13G2 Nx=1 selft=0 ; unit, sixteen make q1
xq1g c1 base2 emit2 vss npn13G2 Nx=1 selft=0 ; unit, sixteen make q1
xq1h c1 base2 emit2 vss npn13G2 Nx=1 selft=0 ; unit, sixteen make q1
xq1i c1 base2 emit2 vss npn13G2 Nx=1 selft=0 ; unit, sixteen make q1
xq1j c1 base2 emit2 vss npn13G2 Nx=1 selft=0 ; unit, sixteen make q1
xq1k c1 base2 emit2 vss npn13G2 Nx=1 selft=0 ; unit, sixteen make q1
xq1l c1 base2 emit2 vss npn13G2 Nx=1 selft=0 ; unit, sixteen make q1
xq1m c1 base2 emit2 vss npn13G2 Nx=1 selft=0 ; unit, sixteen make q1
xq1n c1 base2 emit2 vss npn13G2 Nx=1 selft=0 ; unit, sixteen make q1
xq1o c1 base2 emit2 vss npn13G2 Nx=1 selft=0 ; unit, sixteen make q1
xq1p c1 base2 emit2 vss npn13G2 Nx=1 selft=0 ; unit, sixteen make q1

* q2, a hundred and twenty-eight units
xq2a c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2b c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2c c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2d c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2e c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2f c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2g c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2h c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2i c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2j c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2k c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2l c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2m c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2n c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2o c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2p c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2q c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2r c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2s c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2t c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2u c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2v c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2w c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2x c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2y c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2z c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2aa c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2ab c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2ac c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2ad c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2ae c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2af c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2ag c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2ah c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2ai c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2aj c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2ak c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2al c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2am c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2an c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2ao c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2ap c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2aq c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2ar c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2as c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2at c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2au c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2av c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2aw c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2ax c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2ay c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2az c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2ba c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2bb c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2bc c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2bd c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2be c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2bf c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2bg c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2bh c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2bi c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2bj c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2bk c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2bl c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2bm c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2bn c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2bo c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2bp c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2bq c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2br c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2bs c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2bt c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2bu c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2bv c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2bw c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2bx c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2by c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2bz c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2ca c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2cb c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2cc c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2cd c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2ce c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2cf c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2cg c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2ch c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2ci c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2cj c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2ck c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2cl c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2cm c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2cn c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2co c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2cp c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2cq c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2cr c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2cs c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2ct c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2cu c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2cv c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2cw c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2cx c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2cy c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2cz c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2da c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2db c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2dc c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2dd c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2de c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2df c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2dg c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2dh c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2di c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2dj c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2dk c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2dl c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2dm c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2dn c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2do c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2dp c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2dq c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2dr c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2ds c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2dt c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2du c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2dv c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2dw c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2
xq2dx c2 base2 e2r vss npn13G2 Nx=1 selft=0 ; unit, a hundred and twenty-eight make q2

* dummy ring on c1
* the 112 dummies leak from c1 as q2's extra 112 collectors leak from c2, so the hot end stays flat
xdummya c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummyb c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummyc c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummyd c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummye c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummyf c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummyg c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummyh c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummyi c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummyj c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummyk c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummyl c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummym c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummyn c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummyo c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummyp c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummyq c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummyr c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummys c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummyt c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummyu c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummyv c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummyw c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummyx c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummyy c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummyz c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummyaa c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummyab c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummyac c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummyad c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummyae c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummyaf c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummyag c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummyah c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummyai c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummyaj c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummyak c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummyal c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummyam c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummyan c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummyao c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummyap c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummyaq c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummyar c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummyas c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummyat c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummyau c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummyav c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummyaw c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummyax c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummyay c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummyaz c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummyba c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummybb c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummybc c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummybd c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummybe c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummybf c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummybg c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummybh c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummybi c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummybj c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummybk c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummybl c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummybm c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummybn c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummybo c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummybp c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummybq c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummybr c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummybs c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummybt c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummybu c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummybv c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummybw c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummybx c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummyby c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummybz c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummyca c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummycb c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummycc c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummycd c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummyce c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummycf c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummycg c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummych c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummyci c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummycj c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummyck c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummycl c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummycm c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummycn c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummyco c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummycp c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummycq c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummycr c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummycs c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummyct c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummycu c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummycv c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummycw c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummycx c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummycy c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummycz c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummyda c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummydb c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummydc c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummydd c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummyde c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummydf c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummydg c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage
xdummydh c1 base2 base2 vss npn13G2 Nx=1 selft=0 ; off, balances collector leakage

* r2, delta vbe over i_p
xr2a e2r r2x vss rppd w=2u l=105u b=0 ; quarter of r2
xr2b r2x r2y vss rppd w=2u l=105u b=0 ; quarter of r2
xr2c r2y r2z vss rppd w=2u l=105u b=0 ; quarter of r2
xr2d r2z emit2 vss rppd w=2u l=105u b=0 ; about 55 kohm for 1 ua at 27 c

.ends hemcurve_core
