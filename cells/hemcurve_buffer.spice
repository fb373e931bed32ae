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

* input pair, vref on the left
xmi1 fold1 vref tail tail sg13_hv_pmos w=40u l=20u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u ; large area for offset, weak inversion, its gate load is the tap filter
xmi2 fold2 tap tail tail sg13_hv_pmos w=40u l=20u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u ; same as mi1

* folding sinks, half the tail plus one load each
xmns1a fold1 nbias ss1a vss sg13_hv_nmos w=4u l=40u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; nmos unit, long for offset
xrss1a ss1a vss vss rhigh w=1u l=294u b=0 ; 0.4 mohm, 0.1 v, halves the sinks' share of the offset
xmns1b fold1 nbias ss1b vss sg13_hv_nmos w=4u l=40u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; nmos unit
xrss1b ss1b vss vss rhigh w=1u l=294u b=0 ; same on every nmos unit
xmns2a fold2 nbias ss2a vss sg13_hv_nmos w=4u l=40u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; nmos unit
xrss2a ss2a vss vss rhigh w=1u l=294u b=0 ; same on every nmos unit
xmns2b fold2 nbias ss2b vss sg13_hv_nmos w=4u l=40u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; nmos unit
xrss2b ss2b vss vss rhigh w=1u l=294u b=0 ; same on every nmos unit
xmnc1 mirror ncasc fold1 vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; folding cascode
xmnc2 out1 ncasc fold2 vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; folding cascode

* mirror load, no cascode so that out1 can rise to the output's threshold at fast_hot
xmpl1 mirror mirror sl1 vdda sg13_hv_pmos w=8u l=24u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; long for offset and output resistance
xrl1 vdda sl1 vss rhigh w=1u l=147u b=0 ; 0.05 v, half the sinks' to keep out1's room at fast_hot
xmpl2 out1 mirror sl2 vdda sg13_hv_pmos w=8u l=24u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; same as mpl1
xrl2 vdda sl2 vss rhigh w=1u l=147u b=0 ; same as rl1

* output stage
xmpo vref out1 vdda vdda sg13_hv_pmos w=40u l=2u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u ; sources the 10 ua load in weak to moderate inversion
xmnoa vref nbias soa vss sg13_hv_nmos w=4u l=40u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; nmos unit, three make the 0.75 ua sink
xrsoa soa vss vss rhigh w=1u l=294u b=0 ; same on every nmos unit
xmnob vref nbias sob vss sg13_hv_nmos w=4u l=40u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; nmos unit
xrsob sob vss vss rhigh w=1u l=294u b=0 ; same on every nmos unit
xmnoc vref nbias soc vss sg13_hv_nmos w=4u l=40u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; nmos unit
xrsoc soc vss vss rhigh w=1u l=294u b=0 ; same on every nmos unit

* miller compensation
xrz out1 zero vss rppd w=1u l=770u b=0 ; nulling resistor, 200 kohm, zero near the no-load output pole
xcc zero vref cap_cmim w=100u l=100u ; 15 pf, 60 deg at 50 pf and no load
xcup vdda out1 cap_cmim w=20u l=20u ; 0.6 pf, out1 follows vdda during a ramp

* nmos bias, self-biased cascode from one quarter of i_p
xmpb xb pbias vdda vdda sg13_hv_pmos w=8u l=12u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; core unit
xmpcb ncasc pcasc xb vdda sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; core cascode unit
xrb ncasc nbias vss rhigh w=1u l=735u b=0 ; 1 mohm, 0.25 v across the sinks, falls as i_p rises
xmncb nbias ncasc xnb vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; same as the folding cascodes
xmnb xnb nbias sb vss sg13_hv_nmos w=4u l=40u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; nmos unit
xrsb sb vss vss rhigh w=1u l=294u b=0 ; same on every nmos unit

* hold, output off and vref low until the sinks are up
xmph hold pbias vdda vdda sg13_hv_pmos w=2u l=12u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; about a sixteenth of i_p, strong during the kick
xchold vdda hold cap_cmim w=12u l=12u ; 0.2 pf, hold follows vdda from the start of the ramp
xmnh hold nbias sh vss sg13_hv_nmos w=4u l=40u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; nmos unit, wins once nbias is up
xrsh sh vss vss rhigh w=1u l=294u b=0 ; same on every nmos unit
xmphi release hold vdda vdda sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; inverter
xmnhi release hold vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; inverter
xmpe edge edge vdda vdda sg13_hv_pmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; diode, holds out1 at the output's threshold, strong enough to follow a ramp
xmpu out1 release edge vdda sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; switch, diode side so that edge never floats
xmnd vref hold vss vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; holds vref low against the kick

* estimated wire loads
xwtap tap vss cparasitic c=10f ; estimated wire load
xwout1 out1 vss cparasitic c=10f ; estimated wire load
xwvref vref vss cparasitic c=30f ; estimated wire load

.ends hemcurve_buffer
