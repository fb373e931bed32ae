hemcurve start-up from a 10 us supply ramp

.include ../cells/hemcurve.spice

.param vdd=3.3 vdd_logic=1.2

* supplies and static code 0, mux off
vdda vdda 0 pwl(0 0 10u {vdd})
vlogic vdd_logic 0 pwl(0 0 10u {vdd_logic})
rtrim0 trim0 0 2k
rtrim1 trim1 0 2k
rtrim2 trim2 0 2k
rtrim3 trim3 0 2k
rtrim4 trim4 0 2k
rsel0 sel0 0 2k
rsel1 sel1 0 2k

xdut vdda 0 vdd_logic trim0 trim1 trim2 trim3 trim4 sel0 sel1 vbg test hemcurve

* next stage and idle tester
cload vbg 0 0.1p
rtester test 0 1g
ctester test 0 30p

.control
tran 20n 150u

* settling from 50 us after the ramp
meas tran vbg_final find v(vbg) at=150u
meas tran vbg_high max v(vbg) from=60u to=150u
meas tran vbg_low min v(vbg) from=60u to=150u
let above = vbg_high - vbg_final
let below = vbg_final - vbg_low
let worst = above * (above ge below) + below * (below gt above)
let error_pct = 100 * worst / vbg_final

* every npn, ramp and settled
let vce_q1 = v(xdut.xcore.c1) - v(xdut.emit2)
let vce_q2 = v(xdut.xcore.c2) - v(xdut.xcore.e2r)
let vce_q13 = v(xdut.xcore.c13)
let vce_q14 = v(xdut.xcore.e14)
let vce_a1 = v(xdut.xstack.b1) - v(xdut.xstack.n0)
let vce_a2 = v(xdut.xstack.b2) - v(xdut.xstack.n1)
let vce_a3 = v(xdut.xstack.b3) - v(xdut.xstack.n2)
let vce_b1 = v(xdut.base2) - v(xdut.xstack.n1)
let vce_b2 = v(xdut.base2) - v(xdut.xstack.n2)
let vce_b3 = v(xdut.base2) - v(xdut.vptat)
let vce_q3 = v(xdut.base2) - v(xdut.xoutput.e3)
let vce_max_v = 0
foreach name vce_q1 vce_q2 vce_q13 vce_q14 vce_a1 vce_a2 vce_a3 vce_b1 vce_b2 vce_b3 vce_q3
  let peak = vecmax($name)
  echo "{$name}_peak_v = $&peak"
  let vce_max_v = vce_max_v * (vce_max_v ge peak) + peak * (peak gt vce_max_v)
end

* settled supply current
meas tran idd_avg avg i(vdda) from=140u to=150u
let idd_ua = -1e6 * idd_avg

print vbg_final error_pct vce_max_v idd_ua
.endc

.end
