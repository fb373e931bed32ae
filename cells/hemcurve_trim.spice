* written by cells/trim_netlist.py, edit that script and run it again

.subckt hemcurve_trim vdda vss vdd_logic trim0 trim1 trim2 trim3 trim4 sel0 sel1 pbias pcasc emit2 ptap vptat vbg test

* trim ladder
xr0_0 emit2 ladder1 vss rppd w=2u l=6.3u b=0 ; unit lsb, about 850 ohm with heads

xr1_0 ladder1 seg1_1 vss rppd w=2u l=6.3u b=0 ; unit lsb
xr1_1 seg1_1 ladder2 vss rppd w=2u l=6.3u b=0 ; unit lsb

xr2_0 ladder2 seg2_1 vss rppd w=2u l=6.3u b=0 ; unit lsb
xr2_1 seg2_1 seg2_2 vss rppd w=2u l=6.3u b=0 ; unit lsb
xr2_2 seg2_2 seg2_3 vss rppd w=2u l=6.3u b=0 ; unit lsb
xr2_3 seg2_3 ladder3 vss rppd w=2u l=6.3u b=0 ; unit lsb

xr3_0 ladder3 seg3_1 vss rppd w=2u l=6.3u b=0 ; unit lsb
xr3_1 seg3_1 seg3_2 vss rppd w=2u l=6.3u b=0 ; unit lsb
xr3_2 seg3_2 seg3_3 vss rppd w=2u l=6.3u b=0 ; unit lsb
xr3_3 seg3_3 seg3_4 vss rppd w=2u l=6.3u b=0 ; unit lsb
xr3_4 seg3_4 seg3_5 vss rppd w=2u l=6.3u b=0 ; unit lsb
xr3_5 seg3_5 seg3_6 vss rppd w=2u l=6.3u b=0 ; unit lsb
xr3_6 seg3_6 seg3_7 vss rppd w=2u l=6.3u b=0 ; unit lsb
xr3_7 seg3_7 ladder4 vss rppd w=2u l=6.3u b=0 ; unit lsb

xr4_0 ladder4 seg4_1 vss rppd w=2u l=6.3u b=0 ; unit lsb
xr4_1 seg4_1 seg4_2 vss rppd w=2u l=6.3u b=0 ; unit lsb
xr4_2 seg4_2 seg4_3 vss rppd w=2u l=6.3u b=0 ; unit lsb
xr4_3 seg4_3 seg4_4 vss rppd w=2u l=6.3u b=0 ; unit lsb
xr4_4 seg4_4 seg4_5 vss rppd w=2u l=6.3u b=0 ; unit lsb
xr4_5 seg4_5 seg4_6 vss rppd w=2u l=6.3u b=0 ; unit lsb
xr4_6 seg4_6 seg4_7 vss rppd w=2u l=6.3u b=0 ; unit lsb
xr4_7 seg4_7 seg4_8 vss rppd w=2u l=6.3u b=0 ; unit lsb
xr4_8 seg4_8 seg4_9 vss rppd w=2u l=6.3u b=0 ; unit lsb
xr4_9 seg4_9 seg4_10 vss rppd w=2u l=6.3u b=0 ; unit lsb
xr4_10 seg4_10 seg4_11 vss rppd w=2u l=6.3u b=0 ; unit lsb
xr4_11 seg4_11 seg4_12 vss rppd w=2u l=6.3u b=0 ; unit lsb
xr4_12 seg4_12 seg4_13 vss rppd w=2u l=6.3u b=0 ; unit lsb
xr4_13 seg4_13 seg4_14 vss rppd w=2u l=6.3u b=0 ; unit lsb
xr4_14 seg4_14 seg4_15 vss rppd w=2u l=6.3u b=0 ; unit lsb
xr4_15 seg4_15 ptap vss rppd w=2u l=6.3u b=0 ; unit lsb

* segment shorts
* the msb short is closed when b4 is high, the others when their bit is low, so code 0
* leaves 16 units in and code -16 leaves only the five switch resistances.
xsw0 emit2 short0 ladder1 vss sg13_hv_nmos w=140u l=0.45u ng=14 as=29.6p ad=26.6p ps=25.92u pd=5.32u ; ron under 14 ohm at ss, -40 c, 0.7 v
xslow0 short0 vss cap_cmim w=18u l=18u ; 0.5 pf, edges of a few us
xsw1 ladder1 short1 ladder2 vss sg13_hv_nmos w=140u l=0.45u ng=14 as=29.6p ad=26.6p ps=25.92u pd=5.32u ; same as short0
xslow1 short1 vss cap_cmim w=18u l=18u ; 0.5 pf, edges of a few us
xsw2 ladder2 short2 ladder3 vss sg13_hv_nmos w=140u l=0.45u ng=14 as=29.6p ad=26.6p ps=25.92u pd=5.32u ; same as short0
xslow2 short2 vss cap_cmim w=18u l=18u ; 0.5 pf, edges of a few us
xsw3 ladder3 short3 ladder4 vss sg13_hv_nmos w=140u l=0.45u ng=14 as=29.6p ad=26.6p ps=25.92u pd=5.32u ; same as short0
xslow3 short3 vss cap_cmim w=18u l=18u ; 0.5 pf, edges of a few us
xsw4 ladder4 b4 ptap vss sg13_hv_nmos w=140u l=0.45u ng=14 as=29.6p ad=26.6p ps=25.92u pd=5.32u ; same as short0
xslow4 b4 vss cap_cmim w=18u l=18u ; 0.5 pf, edges of a few us

* power-on clear
* the pull-up copies pbias, so clear needs the core bias. xhold keeps sense high while vdda
* ramps before the bias has started. once released, the keep pair holds sense low while
* vdd_logic is up, against a pull-up that a start-up kick drives far above its 0.1 ua.
xpull sense pbias vdda vdda sg13_hv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; about 0.1 ua from pbias
xdetect sense vdd_logic vss vss sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak, trips near 0.9 v
xhold sense vdda cap_cmim w=3u l=3u ; holds sense up during a vdda ramp
xkeep_a sense vdd_logic keep vss sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; beats a kicked pull-up at 1.08 v
xkeep_b keep release vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; on once released, long for a soft edge
xrelease_p release sense vdda vdda sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long, limits crowbar on slow sense
xrelease_n release sense vss vss sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long, limits crowbar on slow sense
xclear_p clear release vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives seven clear gates
xclear_n clear release vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; light load

* level shifters
* while clear is high the enable device opens the set side, so each latch is held at bit 0
* without a fight as vdd_logic comes up.

* trim0 shifter
xtrim0_inv_p trim0_b trim0 vdd_logic vdd_logic sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; vdd_logic domain, balanced
xtrim0_inv_n trim0_b trim0 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum length
xb0_pull_a b0_latch_b trim0 b0_foot vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; beats latch pmos at 1.08 v
xb0_enable b0_foot release vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; vdda gate, small series drop
xb0_pull_b b0_latch trim0_b vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; beats latch pmos at 1.08 v
xb0_clear b0_latch clear vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; only fights a weak pmos
xb0_load_a b0_latch_b b0_latch vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak, so the nmos wins
xb0_load_b b0_latch b0_latch_b vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak, so the nmos wins
xb0_out_p b0 b0_latch_b vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; light load
xb0_out_n b0 b0_latch_b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; light load
xshort0_drive_p short0 b0_latch vdda vdda sg13_hv_pmos w=0.3u l=40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; slow gate edge, spreads the switch charge
xshort0_drive_n short0 b0_latch vss vss sg13_hv_nmos w=0.3u l=160u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; slower opening edge, less ladder charge

* trim1 shifter
xtrim1_inv_p trim1_b trim1 vdd_logic vdd_logic sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; vdd_logic domain, balanced
xtrim1_inv_n trim1_b trim1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum length
xb1_pull_a b1_latch_b trim1 b1_foot vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; beats latch pmos at 1.08 v
xb1_enable b1_foot release vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; vdda gate, small series drop
xb1_pull_b b1_latch trim1_b vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; beats latch pmos at 1.08 v
xb1_clear b1_latch clear vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; only fights a weak pmos
xb1_load_a b1_latch_b b1_latch vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak, so the nmos wins
xb1_load_b b1_latch b1_latch_b vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak, so the nmos wins
xb1_out_p b1 b1_latch_b vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; light load
xb1_out_n b1 b1_latch_b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; light load
xshort1_drive_p short1 b1_latch vdda vdda sg13_hv_pmos w=0.3u l=40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; slow gate edge, spreads the switch charge
xshort1_drive_n short1 b1_latch vss vss sg13_hv_nmos w=0.3u l=160u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; slower opening edge, less ladder charge

* trim2 shifter
xtrim2_inv_p trim2_b trim2 vdd_logic vdd_logic sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; vdd_logic domain, balanced
xtrim2_inv_n trim2_b trim2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum length
xb2_pull_a b2_latch_b trim2 b2_foot vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; beats latch pmos at 1.08 v
xb2_enable b2_foot release vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; vdda gate, small series drop
xb2_pull_b b2_latch trim2_b vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; beats latch pmos at 1.08 v
xb2_clear b2_latch clear vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; only fights a weak pmos
xb2_load_a b2_latch_b b2_latch vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak, so the nmos wins
xb2_load_b b2_latch b2_latch_b vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak, so the nmos wins
xb2_out_p b2 b2_latch_b vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; light load
xb2_out_n b2 b2_latch_b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; light load
xshort2_drive_p short2 b2_latch vdda vdda sg13_hv_pmos w=0.3u l=40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; slow gate edge, spreads the switch charge
xshort2_drive_n short2 b2_latch vss vss sg13_hv_nmos w=0.3u l=160u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; slower opening edge, less ladder charge

* trim3 shifter
xtrim3_inv_p trim3_b trim3 vdd_logic vdd_logic sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; vdd_logic domain, balanced
xtrim3_inv_n trim3_b trim3 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum length
xb3_pull_a b3_latch_b trim3 b3_foot vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; beats latch pmos at 1.08 v
xb3_enable b3_foot release vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; vdda gate, small series drop
xb3_pull_b b3_latch trim3_b vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; beats latch pmos at 1.08 v
xb3_clear b3_latch clear vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; only fights a weak pmos
xb3_load_a b3_latch_b b3_latch vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak, so the nmos wins
xb3_load_b b3_latch b3_latch_b vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak, so the nmos wins
xb3_out_p b3 b3_latch_b vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; light load
xb3_out_n b3 b3_latch_b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; light load
xshort3_drive_p short3 b3_latch vdda vdda sg13_hv_pmos w=0.3u l=40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; slow gate edge, spreads the switch charge
xshort3_drive_n short3 b3_latch vss vss sg13_hv_nmos w=0.3u l=160u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; slower opening edge, less ladder charge

* trim4 shifter
xtrim4_inv_p trim4_b trim4 vdd_logic vdd_logic sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; vdd_logic domain, balanced
xtrim4_inv_n trim4_b trim4 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum length
xb4_pull_a b4_latch_b trim4 b4_foot vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; beats latch pmos at 1.08 v
xb4_enable b4_foot release vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; vdda gate, small series drop
xb4_pull_b b4_latch trim4_b vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; beats latch pmos at 1.08 v
xb4_clear b4_latch clear vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; only fights a weak pmos
xb4_load_a b4_latch_b b4_latch vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak, so the nmos wins
xb4_load_b b4_latch b4_latch_b vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak, so the nmos wins
xb4_out_p b4 b4_latch_b vdda vdda sg13_hv_pmos w=0.3u l=40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; slow gate edge, spreads the switch charge
xb4_out_n b4 b4_latch_b vss vss sg13_hv_nmos w=0.3u l=160u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; slower opening edge, less ladder charge

* sel0 shifter
xsel0_inv_p sel0_b sel0 vdd_logic vdd_logic sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; vdd_logic domain, balanced
xsel0_inv_n sel0_b sel0 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum length
xs0_pull_a s0_latch_b sel0 s0_foot vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; beats latch pmos at 1.08 v
xs0_enable s0_foot release vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; vdda gate, small series drop
xs0_pull_b s0_latch sel0_b vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; beats latch pmos at 1.08 v
xs0_clear s0_latch clear vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; only fights a weak pmos
xs0_load_a s0_latch_b s0_latch vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak, so the nmos wins
xs0_load_b s0_latch s0_latch_b vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak, so the nmos wins
xs0_out_p s0 s0_latch_b vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; light load
xs0_out_n s0 s0_latch_b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; light load
xs0_out_b_p s0_b s0_latch vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; light load
xs0_out_b_n s0_b s0_latch vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; light load

* sel1 shifter
xsel1_inv_p sel1_b sel1 vdd_logic vdd_logic sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; vdd_logic domain, balanced
xsel1_inv_n sel1_b sel1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum length
xs1_pull_a s1_latch_b sel1 s1_foot vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; beats latch pmos at 1.08 v
xs1_enable s1_foot release vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; vdda gate, small series drop
xs1_pull_b s1_latch sel1_b vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; beats latch pmos at 1.08 v
xs1_clear s1_latch clear vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; only fights a weak pmos
xs1_load_a s1_latch_b s1_latch vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak, so the nmos wins
xs1_load_b s1_latch s1_latch_b vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak, so the nmos wins
xs1_out_p s1 s1_latch_b vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; light load
xs1_out_n s1 s1_latch_b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; light load
xs1_out_b_p s1_b s1_latch vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; light load
xs1_out_b_n s1_b s1_latch vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; light load

* select decode
xvbg_nand_pa vbg_off s0 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; light load
xvbg_nand_pb vbg_off s1_b vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; light load
xvbg_nand_na vbg_off s0 vbg_nand_mid vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series pair
xvbg_nand_nb vbg_nand_mid s1_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series pair
xvbg_on_p vbg_on vbg_off vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; light load
xvbg_on_n vbg_on vbg_off vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; light load
xvptat_nand_pa vptat_off s0_b vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; light load
xvptat_nand_pb vptat_off s1 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; light load
xvptat_nand_na vptat_off s0_b vptat_nand_mid vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series pair
xvptat_nand_nb vptat_nand_mid s1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series pair
xvptat_on_p vptat_on vptat_off vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; light load
xvptat_on_n vptat_on vptat_off vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; light load
xiptat_nand_pa iptat_off s0 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; light load
xiptat_nand_pb iptat_off s1 vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; light load
xiptat_nand_na iptat_off s0 iptat_nand_mid vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series pair
xiptat_nand_nb iptat_nand_mid s1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series pair
xiptat_on_p iptat_on iptat_off vdda vdda sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; light load
xiptat_on_n iptat_on iptat_off vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; light load

* test mux
xvbg_pass_n test vbg_on vbg vss sg13_hv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 1 gohm load, sized for leakage
xvbg_pass_p test vbg_off vbg vdda sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 1 gohm load, sized for leakage
xvptat_pass_n test vptat_on vptat vss sg13_hv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 1 gohm load, sized for leakage
xvptat_pass_p test vptat_off vptat vdda sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 1 gohm load, sized for leakage
xiptat_pass_n test iptat_on iptat vss sg13_hv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 1 gohm load, sized for leakage
xiptat_pass_p test iptat_off iptat vdda sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 1 gohm load, sized for leakage

* iptat copy
* the copy is turned off at its cascode gate rather than by a series switch, so no drain
* node is left floating when the test mux is elsewhere.
xcopy_main copy_mid pbias vdda vdda sg13_hv_pmos w=32u l=12u ng=4 as=10.88p ad=10.88p ps=66.72u pd=66.72u ; core i_p leg, four unit fingers
xcopy_cascode iptat copy_gate copy_mid vdda sg13_hv_pmos w=8u l=1u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u ; core cascode
xcopy_gate_n copy_gate iptat_on pcasc vss sg13_hv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static gate, leakage only
xcopy_gate_p copy_gate iptat_off pcasc vdda sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static gate, leakage only
xcopy_off copy_gate iptat_on vdda vdda sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds the cascode off
xload0 iptat load1 vss rppd w=1u l=387u b=0 ; 100 kohm, five make 0.5 v at i_p
xload1 load1 load2 vss rppd w=1u l=387u b=0 ; 100 kohm
xload2 load2 load3 vss rppd w=1u l=387u b=0 ; 100 kohm
xload3 load3 load4 vss rppd w=1u l=387u b=0 ; 100 kohm
xload4 load4 vss vss rppd w=1u l=387u b=0 ; 100 kohm

.ends hemcurve_trim
