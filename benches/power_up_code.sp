hemcurve whole circuit, a trim code loaded right after reset while vbg settles from power-up

.include ../cells/hemcurve.spice

.param vdd=3.3 vdd_logic=1.2
* code 15 (01111, every low bit flips from reset) unless a row sets another; sel 00
.param tap_word=15
* the register's clock at 10 MHz from the start of the ramps, reset released at 10.3 us, the word loaded at 11.2 us;
* the second word repeats the first, so nothing changes then
.param tap_period=100n tap_lead=105 tap_start=10.5u
.param tap_word2={tap_word} tap_start2=12u
* vref's load, full load unless a row sets another
.param vref_load=60k vref_cap=50p

* both supplies ramp together in 10 us
vdda vdda 0 pwl(0 0 10u {vdd})
vlogic vdd_logic 0 pwl(0 0 10u {vdd_logic})

.include tap_cosim.inc

.include top_loads.inc

.control
* a 1 us step limit; the register's edges are breakpoints of their own
tran 50n 150u 0 1u

* the start-up row's reading: the largest error from 50 us after the ramp, against the value at the end
meas tran vbg_final find v(vbg) at=150u
meas tran vbg_high max v(vbg) from=60u to=150u
meas tran vbg_low min v(vbg) from=60u to=150u
let vbg_above = vbg_high - vbg_final
let vbg_below = vbg_final - vbg_low
let error_pct = 100 * vbg_above / vbg_final
if vbg_below gt vbg_above
  let error_pct = 100 * vbg_below / vbg_final
end
meas tran vref_final find v(vref) at=150u
meas tran vref_high max v(vref) from=60u to=150u
meas tran vref_low min v(vref) from=60u to=150u
let vref_above = vref_high - vref_final
let vref_below = vref_final - vref_low
let vref_error_pct = 100 * vref_above / vref_final
if vref_below gt vref_above
  let vref_error_pct = 100 * vref_below / vref_final
end
print error_pct vref_error_pct

* the power-on clear stays released from the load to the end, as a fraction of vdda
meas tran load_at when v(tap_load)=0.5 rise=1
meas tran clear_peak max v(xdut.xtrim.clear) from=$&load_at to=150u
meas tran vdda_end find v(vdda) at=150u
let clear_after_load = clear_peak / vdda_end
print clear_after_load
.endc

.end
