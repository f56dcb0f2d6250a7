reset_start: logic leaves reset with the output stopped
* ------------------------------------------------------------------------------
* reset_start.sp   logic leaves reset with the output stopped
* ------------------------------------------------------------------------------
* code_init = 0 drives the DAC to its narrowing end, which can stop clk_out.
* div_clk comes from the prescaler's own input stage, so the logic must
* still pass through ANALOG and reach COARSE, where cp_boost rises.

.param start_fin = 2e9
.param release   = 2n

.include $ROOT/circuits/mundcc.spice
.include $ROOT/benches/clock_source.spice

vdd    vdd 0 {vdd}
vss    vss 0 0
ibias  vdd ibias 50u
* reset asserted by an edge, because the logic evaluates only on events
vrst   rst_n 0 pwl(0 {vdd} 20p {vdd} 60p 0 {release} 0 {release + 40p} {vdd})
xsource clk_in_p clk_in_n clock_source fin={start_fin} duty=50
cload  clk_out 0 50f

xdut vdd vss clk_in_p clk_in_n clk_out ibias rst_n
+ vss vss vss vss vss vss vss vss
+ vss vss code0 code1 code2 code3 code4 code5 code6 code7 frozen mundcc

.options method=gear reltol=1e-4
.save xdut.cp_boost clk_out
.tran 20p {release + 60/start_fin}
.meas tran coarse_at when v(xdut.cp_boost)={0.5*vdd} rise=1
.meas tran coarse_cycle param={(coarse_at - release)*start_fin}

.control
run
quit 0
.endc
.end
