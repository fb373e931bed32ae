* hemcurve_buffer

.subckt hemcurve_buffer vdda vss pbias pcasc vbg vref

* divider, 0.6 vbg from five equal units
xrda vbg da vss rppd w=0.5u l=1540u b=0 ; unit, 0.8 mohm, two above the tap
xrdb da tap vss rppd w=0.5u l=1540u b=0 ; unit
xrdc tap db vss rppd w=0.5u l=1540u b=0 ; unit, three below the tap
xrdd db dc vss rppd w=0.5u l=1540u b=0 ; unit
xrde dc vss vss rppd w=0.5u l=1540u b=0 ; unit
xctap tap vss cap_cmim w=58u l=58u ; 5 pf against the tap's 0.96 mohm, pole near 33 khz

* tail, two quarter-i_p units
xmpt1 xt1 pbias vdda vdda sg13_hv_pmos w=8u l=12u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; core unit, a quarter of i_p
xmpct1 tail pcasc xt1 vdda sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; core cascode unit
xmpt2 xt2 pbias vdda vdda sg13_hv_pmos w=8u l=12u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; core unit
xmpct2 tail pcasc xt2 vdda sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; core cascode unit

* input pair, vref on the out1 side because the follower does not invert
xmi1 fold2 vref tail tail sg13_hv_pmos w=20u l=10u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; weak inversion, small so that its gate charge barely kicks the tap
xmi2 fold1 tap tail tail sg13_hv_pmos w=20u l=10u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; same as mi1

* folding sinks, half the tail plus one load each
xmns1a fold1 nbias ss1a vss sg13_hv_nmos w=4u l=40u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; nmos unit, long for offset
xrss1a ss1a vss vss rhigh w=1u l=294u b=0 ; 0.4 mohm, 0.1 v, halves the sinks' share of the offset
xmns1b fold1 nbias ss1b vss sg13_hv_nmos w=4u l=40u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; nmos unit
xrss1b ss1b vss vss rhigh w=1u l=294u b=0 ; same on every nmos unit
xmns2a fold2 nbias ss2a vss sg13_hv_nmos w=4u l=40u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; nmos unit
xrss2a ss2a vss vss rhigh w=1u l=294u b=0 ; same on every nmos unit
xmns2b fold2 nbias ss2b vss sg13_hv_nmos w=4u l=40u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; nmos unit
xrss2b ss2b vss vss rhigh w=1u l=294u b=0 ; same on every nmos unit
xmnc1 lowgate ncasc fold1 vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; folding cascode
xmnc2 out1 ncasc fold2 vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; folding cascode

* mirror load, self-biased cascode, which fits under out1 at 2.7 v
xmpl1 dl1 mirror sl1 vdda sg13_hv_pmos w=8u l=24u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; long for offset and output resistance
xrl1 vdda sl1 vss rhigh w=1u l=147u b=0 ; 0.05 v
xmpcl1 mirror lowgate dl1 vdda sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; load cascode, short so that its vsg leaves the load room
xrlc mirror lowgate vss rhigh w=1u l=956u b=0 ; 1.3 mohm, drain room under the load at 125 c, where rhigh has fallen by a fifth
xmpl2 dl2 mirror sl2 vdda sg13_hv_pmos w=8u l=24u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; same as mpl1
xrl2 vdda sl2 vss rhigh w=1u l=147u b=0 ; same as rl1
xmpcl2 out1 lowgate dl2 vdda sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; same as mpcl1

* follower, drain on vdda so that supply ripple reaches vref only through its output conductance
xmnf vdda out1 vref vss sg13_hv_nmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; weak inversion up to 10 ua, vgs moves about 0.1 v
xmnoa vref nbias soa vss sg13_hv_nmos w=4u l=40u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; nmos unit, three make the 0.75 ua sink
xrsoa soa vss vss rhigh w=1u l=294u b=0 ; same on every nmos unit
xmnob vref nbias sob vss sg13_hv_nmos w=4u l=40u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; nmos unit
xrsob sob vss vss rhigh w=1u l=294u b=0 ; same on every nmos unit
xmnoc vref nbias soc vss sg13_hv_nmos w=4u l=40u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; nmos unit
xrsoc soc vss vss rhigh w=1u l=294u b=0 ; same on every nmos unit

* compensation, dominant pole at out1, zero at the follower's pole
xrz out1 zero vss rppd w=1u l=577u b=0 ; 150 kohm, a zero near the follower's pole at 50 pf and no load
xcc zero vss cap_cmim w=97u l=97u ; 14 pf, unity gain near 25 khz

* nmos bias, self-biased cascode from one quarter of i_p
xmpb xb pbias vdda vdda sg13_hv_pmos w=8u l=12u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; core unit
xmpcb ncasc pcasc xb vdda sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; core cascode unit
xrb ncasc nbias vss rhigh w=1u l=735u b=0 ; 1 mohm, 0.25 v across the sinks, falls as i_p rises
xmncb nbias ncasc xnb vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; same as the folding cascodes
xmnb xnb nbias sb vss sg13_hv_nmos w=4u l=40u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; nmos unit
xrsb sb vss vss rhigh w=1u l=294u b=0 ; same on every nmos unit

* hold, vref low and out1 parked at the follower's threshold until the sinks are up
xmph hold pbias vdda vdda sg13_hv_pmos w=2u l=12u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; about a sixteenth of i_p
xchold vdda hold cap_cmim w=12u l=12u ; 0.2 pf, hold follows vdda from the start of the ramp
xmnh hold nbias vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; short, wins as nbias rises, releases by the end of the ramp
xmphi release hold vdda vdda sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; inverter
xmnhi release hold vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; inverter
xmnd vref hold vss vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; holds vref low
xmpk park release vdda vdda sg13_hv_pmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; a few ua, enough to charge the compensation capacitor during the ramp
xmnk park park vss vss sg13_hv_nmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; replica of the follower, parks out1 at its threshold
xmnu out1 hold park vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; switch

* slew boost, fades after the release and acts only while vref is well below the tap
xmtc timer pbias vdda vdda sg13_hv_pmos w=2u l=12u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; timer charge, a sixteenth of i_p
xct timer vss cap_cmim w=18u l=18u ; 0.5 pf, the boost has faded about 40 us after the release
xmtd timer hold vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; timer reset during the hold
xmbt bt2 timer vdda vdda sg13_hv_pmos w=1u l=80u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; boost tail, fades as the timer rises, no load on pbias
xmbs btail hold bt2 vdda sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; off during the hold
xmha boost vref btail vdda sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; takes the boost tail while vref is low, well on vdda so that the fading tail does not pull the tap
xmhb share tap btail vdda sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as mha
xmnsd share share vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; tap side's share
xmnsz boost share vss vss sg13_hv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; takes four times the tap side's share first, so the boost is dead within about 45 mv of the tap
xmnbd boost boost vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; takes what passes the dead zone
xmnbm mirror boost vss vss sg13_hv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; four times into the load's diode side

* estimated wire loads
xwtap tap vss cparasitic c=10f ; estimated wire load
xwout1 out1 vss cparasitic c=10f ; estimated wire load
xwvref vref vss cparasitic c=30f ; estimated wire load

.ends hemcurve_buffer
