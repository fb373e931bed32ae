* the whole circuit on the register's pins, with vbg's next stages, vref's load and the tester
* set by the deck: vref_load (ohm) and vref_cap (F)

xdut vdda 0 vdd_logic tap_trim0 tap_trim1 tap_trim2 tap_trim3 tap_trim4 tap_sel0 tap_sel1 vbg vref test hemcurve

cload vbg 0 0.1p
cvref vref 0 {vref_cap}
rvref vref 0 {vref_load}
rtester test 0 1g
ctester test 0 30p
