hemcurve saturation margin, settled 50 us after a 10 us supply ramp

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
tran 50n 60u

* mirrors, cascodes, clamps and sinks: vds - vdsat
let margin_mv = 1e6
foreach device xcore.xmp5 xcore.xmp43 xcore.xmp7 xcore.xmp44 xcore.xmp9 xcore.xmp45 xcore.xmp11 xcore.xmp46 xcore.xmp12 xcore.xmp47 xstack.xmpa1 xstack.xmpca1 xstack.xmpa2 xstack.xmpca2 xstack.xmpa3 xstack.xmpca3 xstack.xmpp xstack.xmpcp xstack.xmpr xstack.xmpcr xstack.xmpq xstack.xmpcq xoutput.xmpo xoutput.xmpco
  let margin = 1e3 * (@n.xdut.{$device}.nsg13_hv_pmos[vds] - @n.xdut.{$device}.nsg13_hv_pmos[vdss])
  let margin_mv = margin_mv * (margin_mv le margin) + margin * (margin lt margin_mv)
end
foreach device xcore.xmn2c xcore.xmn1c xcore.xmnf xcore.xmncl xcore.xmn13c xcore.xmnic xstack.xmnrp xstack.xmnrc xstack.xmns1p xstack.xmns1c xstack.xmns2p xstack.xmns2c xstack.xmns3p xstack.xmns3c xoutput.xmnro xoutput.xmnso
  let margin = 1e3 * (@n.xdut.{$device}.nsg13_hv_nmos[vds] - @n.xdut.{$device}.nsg13_hv_nmos[vdss])
  let margin_mv = margin_mv * (margin_mv le margin) + margin * (margin lt margin_mv)
end

* npn: 0.3 v - vbc, diode-connected ones sit at 0.3 v
let n = length(v(vbg)) - 1
let vbc_q1 = v(xdut.base2)[n] - v(xdut.xcore.c1)[n]
let vbc_q2 = v(xdut.base2)[n] - v(xdut.xcore.c2)[n]
let vbc_q13 = v(xdut.xcore.nb)[n] - v(xdut.xcore.c13)[n]
let vbc_b1 = v(xdut.xstack.b1)[n] - v(xdut.base2)[n]
let vbc_b2 = v(xdut.xstack.b2)[n] - v(xdut.base2)[n]
let vbc_b3 = v(xdut.xstack.b3)[n] - v(xdut.base2)[n]
foreach junction vbc_q1 vbc_q2 vbc_q13 vbc_b1 vbc_b2 vbc_b3
  let margin = 1e3 * (0.3 - $junction)
  let margin_mv = margin_mv * (margin_mv le margin) + margin * (margin lt margin_mv)
end

let vce_q2_v = v(xdut.xcore.c2)[n] - v(xdut.xcore.e2r)[n]
let vbg_settled_v = v(vbg)[n]
print margin_mv vce_q2_v vbg_settled_v
.endc

.end
