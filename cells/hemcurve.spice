* hemcurve

.subckt hemcurve vdda vss vdd_logic trim0 trim1 trim2 trim3 trim4 sel0 sel1 vbg vref test
xcore vdda vss pbias pcasc base2 emit2 clamp clamp hemcurve_core
xictat vdda vss pbias pcasc pbias_c pcasc_c ictat ictat hemcurve_ictat
xstack vdda vss pbias pcasc pbias_c pcasc_c base2 vptat hemcurve_stack
xoutput vdda vss pbias pcasc base2 ptap vptat vbg kick hemcurve_output
xstartup vdda vss pbias pbias_c base2 kick hemcurve_startup
xtrim vdda vss vdd_logic trim0 trim1 trim2 trim3 trim4 sel0 sel1 pbias pcasc emit2 ptap vptat vbg test hemcurve_trim
xbuffer vdda vss pbias pcasc vbg vref hemcurve_buffer
.ends hemcurve
