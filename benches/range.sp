range: DAC reach in reset at both end codes
* ------------------------------------------------------------------------------
* range.sp   DAC reach in reset at both end codes
* ------------------------------------------------------------------------------
* Reset keeps the analog pair at neutral and the code at code_init, so the
* two correctors show the DAC's reach alone.

.include $ROOT/circuits/mundcc.spice
.include $ROOT/benches/clock_source.spice

vdd   vdd 0 {vdd}
vss   vss 0 0
vrst  rst_n 0 0

* widening end, 35 % input, code 255
ibias_w   vdd ibias_w 50u
xsource_w in_p_w in_n_w clock_source fin={fin} duty=35
cload_w   out_w 0 50f
xwide vdd vss in_p_w in_n_w out_w ibias_w rst_n
+ vdd vdd vdd vdd vdd vdd vdd vdd
+ vss vss code0_w code1_w code2_w code3_w code4_w code5_w code6_w code7_w frozen_w mundcc

* narrowing end, 65 % input, code 0
ibias_n   vdd ibias_n 50u
xsource_n in_p_n in_n_n clock_source fin={fin} duty=65
cload_n   out_n 0 50f
xnarrow vdd vss in_p_n in_n_n out_n ibias_n rst_n
+ vss vss vss vss vss vss vss vss
+ vss vss code0_n code1_n code2_n code3_n code4_n code5_n code6_n code7_n frozen_n mundcc

.options method=gear reltol=1e-4
.save out_w out_n vdd
.tran 20p {40/fin}

.control
run
wrdata range.txt v(out_w) v(out_n) v(vdd)
quit 0
.endc
.end
