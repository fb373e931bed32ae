hemcurve test mux into the tester, select sequence from a discharged pin

.include ../cells/hemcurve.spice

.param vdd=3.3 vdd_logic=1.2

* sel 00 until 60 us with the pin at 0 v, then 01 11 01 10 01 00 01, 100 us each
vdda vdda 0 pwl(0 0 10u {vdd})
vlogic vdd_logic 0 pwl(0 0 10u {vdd_logic})
vsel0 sel0_drive 0 pwl(0 0 60u 0 60.005u {vdd_logic} 360u {vdd_logic} 360.005u 0 460u 0 460.005u {vdd_logic}
+ 560u {vdd_logic} 560.005u 0 660u 0 660.005u {vdd_logic})
vsel1 sel1_drive 0 pwl(0 0 160u 0 160.005u {vdd_logic} 260u {vdd_logic} 260.005u 0
+ 360u 0 360.005u {vdd_logic} 460u {vdd_logic} 460.005u 0)
rsel0 sel0_drive sel0 2k
rsel1 sel1_drive sel1 2k
rtrim0 trim0 0 2k
rtrim1 trim1 0 2k
rtrim2 trim2 0 2k
rtrim3 trim3 0 2k
rtrim4 trim4 0 2k

xdut vdda 0 vdd_logic trim0 trim1 trim2 trim3 trim4 sel0 sel1 vbg test hemcurve

* next stage and tester
cload vbg 0 0.1p
rtester test 0 1g
ctester test 0 30p

.control
tran 50n 760u

* unloaded output, mux off
meas tran vbg_unloaded find v(vbg) at=59u

* readings at the end of each 01 window
meas tran pin_first find v(test) at=159u
meas tran pin_second find v(test) at=359u
meas tran pin_third find v(test) at=559u
meas tran pin_last find v(test) at=759u
let read_error_mv = 0
foreach reading pin_first pin_second pin_third pin_last
  let error = 1e3 * abs($reading - vbg_unloaded)
  let read_error_mv = read_error_mv * (read_error_mv ge error) + error * (error gt read_error_mv)
end

* output shift while the other nodes are selected
meas tran vbg_iptat find v(vbg) at=259u
meas tran vbg_vptat find v(vbg) at=459u
let shift_iptat_mv = 1e3 * abs(vbg_iptat - vbg_unloaded)
let shift_vptat_mv = 1e3 * abs(vbg_vptat - vbg_unloaded)
meas tran pin_iptat find v(test) at=259u
meas tran pin_vptat find v(test) at=459u

print read_error_mv shift_iptat_mv shift_vptat_mv

* waveforms for recovery and reverse vbe
wrdata mux.data v(vbg) v(test) v(xdut.base2) v(xdut.emit2) v(xdut.xcore.e2r) v(xdut.xcore.nb) v(xdut.xcore.e14)
+ v(xdut.xstack.n0) v(xdut.xstack.b1) v(xdut.xstack.n1) v(xdut.xstack.b2) v(xdut.xstack.n2) v(xdut.xstack.b3)
+ v(xdut.vptat) v(xdut.xoutput.e3)
.endc

.end
