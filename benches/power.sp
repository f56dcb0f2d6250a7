power: supply power with the code frozen
* ------------------------------------------------------------------------------
* power.sp   supply power with the code frozen
* ------------------------------------------------------------------------------
* hold freezes the code at the first logic edge after release, so the pump,
* comparator and prescaler are stopped over the measured stretch.

.param release = 1n
.param settle  = {release + 40/fin}

.include $ROOT/circuits/mundcc.spice
.include $ROOT/benches/clock_source.spice

vdd    vdd 0 {vdd}
vss    vss 0 0
ibias  vdd ibias 50u
* reset asserted by an edge, because the logic evaluates only on events
vrst   rst_n 0 pwl(0 {vdd} 20p {vdd} 60p 0 {release} 0 {release + 40p} {vdd})
xsource clk_in_p clk_in_n clock_source fin={fin} duty=50
cload  clk_out 0 50f

xdut vdd vss clk_in_p clk_in_n clk_out ibias rst_n
+ vss vss vss vss vss vss vss vdd
+ vss vdd code0 code1 code2 code3 code4 code5 code6 code7 frozen mundcc

.options method=gear reltol=1e-4
.save vdd#branch frozen
.csparam settle = {settle}
.csparam stop   = {settle + 20/fin}
.csparam supply = {vdd}
.tran 20p {settle + 20/fin}

* frozen is checked against 0.5 V, below the high level at every supply
.control
run
let frozen_v = -1
let supply_a = 1
meas tran frozen_v find v(frozen) at=$&settle
meas tran supply_a avg i(vdd) from=$&settle to=$&stop
if frozen_v < 0.5
  echo "power: the code did not freeze"
  quit 1
end
if supply_a >= 0
  echo "power: no supply current measured"
  quit 1
end
let power_mw = -supply_a * supply * 1e3
echo "power_mw = $&power_mw"
quit 0
.endc
.end
