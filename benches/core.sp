hemcurve_core alone, delta vbe of q1 and q2 over vt ln 8 after a kicked start

.param vdd=3.3

vdda vdda 0 pwl(0 0 10u {vdd})
xdut vdda 0 pbias pcasc base2 emit2 c1a c1a hemcurve_core

* r_pt with the stack's pedestal seen from emit2 (about 206 kohm, 2 ua at 0.42 v in the whole circuit)
xrpt emit2 0 0 rppd w=1u l=790u b=0

* stack and output bases on base2 (about 2.4 ua at 1.03 v in the whole circuit)
xrbase base2 0 0 rppd w=1u l=1640u b=0

* start-up pull-down on pbias, released after the ramp
vkick kick 0 pwl(0 0 10u 0 10.1u {vdd} 12u {vdd} 12.1u 0)
xmkick pull kick 0 0 sg13_hv_nmos w=1u l=1u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xrkick pbias pull 0 rppd w=1u l=100u b=0

* thermal voltage at the run's temperature
bvt vt 0 v=1.380649e-23*(temper+273.15)/1.602176634e-19
rvt vt 0 1meg

.control
set num_threads=1
tran 50n 60u
let last = length(v(emit2)) - 1
let delta_vbe = v(xdut.e2r)[last] - v(emit2)[last]
let delta_vbe_ratio = delta_vbe / (v(vt)[last] * ln(8))
print delta_vbe_ratio
.endc

.end
