hemcurve whole circuit, power-up and register load

.include ../cells/hemcurve.spice

.param vdd=3.3 vdd_logic=1.2
* sel 01 and code -1, which flips every trim bit from reset and pulls vbg down, then code 0,
* the ladder's carry back, which lifts vbg so that only the follower's sink brings vref down
.param tap_word=63 tap_start=120u tap_word2=32 tap_start2=200u
* the register's clock, 1 MHz, from 14 periods before the first word
.param tap_period=1u tap_lead=14
* vref's load, full load unless a row sets another
.param vref_load=60k vref_cap=50p

* vdda first, vdd_logic held at 0 for 100 us
vdda vdda 0 pwl(0 0 10u {vdd})
vlogic vdd_logic 0 pwl(0 0 100u 0 110u {vdd_logic})

.include tap_cosim.inc

.include top_loads.inc

.control
* a 1 us step limit; the register's edges are breakpoints of their own
tran 50n 340u 0 1u

* waveforms of the code load, for the datasheet
wrdata system.data v(vbg) v(vref)

* reading at the test pin
meas tran vbg_v find v(test) at=340u
meas tran vbg_pin_side_v find v(vbg) at=340u
meas tran vref_v find v(vref) at=340u

* vref's error from 50 us after each code load, against its value before the next load or at the end
meas tran first_load_at when v(tap_trim4)=0.5 rise=1
meas tran second_load_at when v(tap_trim4)=0.5 fall=1
let first_settled_from = first_load_at + 50u
let second_settled_from = second_load_at + 50u
meas tran vref_first_end find v(vref) at=199u
let vref_first_deviation = abs(v(vref) - vref_first_end)
meas tran vref_first_error max vref_first_deviation from=$&first_settled_from to=199u
let vref_second_deviation = abs(v(vref) - vref_v)
meas tran vref_second_error max vref_second_deviation from=$&second_settled_from to=340u
let vref_code_first_pct = 100 * vref_first_error / vref_first_end
let vref_code_second_pct = 100 * vref_second_error / vref_v
let vref_code_error_pct = vref_code_first_pct
if vref_code_second_pct gt vref_code_first_pct
  let vref_code_error_pct = vref_code_second_pct
end
print vref_code_first_pct vref_code_second_pct vref_code_error_pct

* every shifter output held low from the end of the vdda ramp until vdd_logic is up
meas tran vdda_settled find v(vdda) at=20u
let clear_ok = 1
foreach output b0 b1 b2 b3 b4 s0 s1
  meas tran held_high max v(xdut.xtrim.$output) from=10u to=105u
  let clear_ok = clear_ok * (held_high lt 0.1 * vdda_settled)
end

print clear_ok
.endc

.end
