* hemcurve_startup

.subckt hemcurve_startup vdda vss pbias pbias_c base2 kick

* weak pull-up
xmp1 su1 vss vdda vdda sg13_hv_pmos w=0.5u l=20u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u ; long, weak pull-up
xmp2 su2 vss su1 vdda sg13_hv_pmos w=0.5u l=20u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u ; same as mp1
xmp3 su vss su2 vdda sg13_hv_pmos w=0.5u l=20u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u ; three long devices, leak well under 0.2 ua once the sense is on

* sense, off while base2 is low
xmn3 su base2 vss vss sg13_hv_nmos w=4u l=1u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u ; strong against the pull-up once base2 is up

* pull-downs on the mirror gates
xmn1 pbias su vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u ; pulls pbias down while su is high
xmn2 pbias_c su vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u ; same as mn1

* injectors
xmn4 vdda su kick vss sg13_hv_nmos w=1u l=2u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u ; follower, lifts base2 through the kick resistor
xmn5 vdda su kick vss sg13_hv_nmos w=1u l=2u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u ; same as mn4

* estimated wire load
xwsu su vss cparasitic c=10f ; estimated wire load

.ends hemcurve_startup
