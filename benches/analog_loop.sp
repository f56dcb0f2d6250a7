analog_loop: analog loop alone from release of reset
* ------------------------------------------------------------------------------
* analog_loop.sp   analog loop alone from release of reset
* ------------------------------------------------------------------------------
* analog_only keeps the logic in its analog phase with the code at 128. The
* record holds only the 17 input cycles up to 100 cycles after release, so the
* duty is read from nothing older.

.param loop_fin = 2e9
.param release  = 2n

.include $ROOT/circuits/mundcc.spice
.include $ROOT/benches/clock_source.spice

vdd    vdd 0 {vdd}
vss    vss 0 0
ibias  vdd ibias 50u
* reset asserted by an edge, because the logic evaluates only on events
vrst   rst_n 0 pwl(0 {vdd} 20p {vdd} 60p 0 {release} 0 {release + 40p} {vdd})
xsource clk_in_p clk_in_n clock_source fin={loop_fin} duty=35
cload  clk_out 0 50f

xdut vdd vss clk_in_p clk_in_n clk_out ibias rst_n
+ vss vss vss vss vss vss vss vdd
+ vdd vss code0 code1 code2 code3 code4 code5 code6 code7 frozen mundcc

* The correct bench's settings: against Gear's rule at reltol = 1e-4 they
* moved the duty of the six runs by at most 0.06 point, at under a third of
* the time (design notes 1.50)
.options method=trap reltol=1e-3 abstol=1e-9 vntol=1e-4 rshunt=1e9
.save clk_out vdd
.tran 20p {release + 100/loop_fin} {release + 83/loop_fin}

.control
run
wrdata analog_loop.txt v(clk_out) v(vdd)
quit 0
.endc
.end
