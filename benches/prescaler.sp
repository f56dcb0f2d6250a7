prescaler: divide-by-four from the small-swing input, stop and restart
* ------------------------------------------------------------------------------
* prescaler.sp   divided clock period, lost edges, duty and stopped current
* ------------------------------------------------------------------------------
* fin and duty_in come from the run (PARAMS). A default here would override
* them, because the deck's own .param lines are read last.
.param period  = {1/fin}
.param edge    = 62.5p
.param t_off   = {48*period}
.param t_on    = {t_off + 12n}
.param t_end   = {t_on + 32*period}
.csparam fin = {fin}
.csparam vsupply = {vdd}
.csparam t_off = {t_off}
.csparam t_on = {t_on}
.csparam t_end = {t_end}

* supplies and bias
vdd    vdd    0 {vdd}
vdd_ps vdd_ps 0 {vdd}
vss    vss    0 0
ibias  vdd ibias dc 50u
xbias  ibias vb_da vb_lc vb_cp vb_dac vb_ps vdd vss bias

* input clock, 50 ohm a side
vsrc_p src_p 0 pulse(0.7 0.9 0 {edge} {edge} {duty_in/100*period - edge} {period})
vsrc_n src_n 0 pulse(0.9 0.7 0 {edge} {edge} {duty_in/100*period - edge} {period})
rsrc_p src_p clk_in_p 50
rsrc_n src_n clk_in_n 50

* enable, low for 12 ns after the first run
ven div_en 0 pwl(0 {vdd} {t_off} {vdd} {t_off+40p} 0 {t_on} 0 {t_on+40p} {vdd})

xdiv clk_in_p clk_in_n div_en div_clk vb_ps vdd_ps vss prescaler

* wires and the duty_amp clock pair gates
xw_in_p  clk_in_p vss cparasitic c=8f
xw_in_n  clk_in_n vss cparasitic c=8f
xg_in_p  clk_in_p vss cparasitic c=10f
xg_in_n  clk_in_n vss cparasitic c=10f
xw_div   div_clk  vss cparasitic c=3f
xw_en    div_en   vss cparasitic c=3f

.control
set num_threads=1
* 1e12 ohm from every node to ground (1 pA a volt): at ss_cold, mismatch
* sample 4, the operating point failed gmin and source stepping and its
* transient fallback without it (design notes 1.43).
option method=gear rshunt=1e12
save div_clk vdd_ps#branch
tran 10p $&t_end

let idd = -vdd_ps#branch
let half = vsupply / 2
let high = v(div_clk) / vsupply

* preset every figure so that a failed measure is caught
let t_r3 = -1
let t_r7 = -1
meas tran t_r3 when v(div_clk)=half rise=3
meas tran t_r7 when v(div_clk)=half rise=7
if t_r3 < 0 | t_r7 < 0 | t_r7 > t_off
  echo "prescaler: no divided clock in the first run"
  quit 1
end
meas tran frac_high avg high from=t_r3 to=t_r7

* input cycles over four divided periods, from the 16th input cycle on, so
* the bias's start is past; any count but 16 is a lost or an extra edge
let count_from = 16 / fin
let t_a = -1
let t_b = -1
meas tran t_a when v(div_clk)=half rise=1 from=count_from
meas tran t_b when v(div_clk)=half rise=5 from=count_from
if t_a < 0 | t_b < 0
  echo "prescaler: fewer than five divided edges after the 16th input cycle"
  quit 1
end
let dropped_edges = floor((t_b - t_a) * fin + 0.5) - 16
meas tran idd_run avg idd from=t_r3 to=t_r7
let stop_from = t_off + 4n
let stop_to = t_on - 1n
meas tran idd_stop avg idd from=stop_from to=stop_to
meas tran clk_stop_max max v(div_clk) from=stop_from to=stop_to
meas tran clk_stop_min min v(div_clk) from=stop_from to=stop_to

* restart after the stop
let restart_from = t_on
let t_restart = -1
meas tran t_restart when v(div_clk)=half rise=3 from=restart_from

let div_period_ns = (t_r7 - t_r3) / 4 * 1e9
let div_period_target_ns = 4 / fin * 1e9
let div_duty_pct = frac_high * 100
let supply_ua_running = idd_run * 1e6
let supply_ua_stopped = idd_stop * 1e6
let stop_swing_v = clk_stop_max - clk_stop_min
let stopped_ok = 0
if stop_swing_v < 0.1 * vsupply
  let stopped_ok = 1
end
let restart_ok = 0
if t_restart > t_on
  let restart_ok = 1
end
echo "div_period_ns = $&div_period_ns"
echo "div_period_target_ns = $&div_period_target_ns"
echo "div_duty_pct = $&div_duty_pct"
echo "dropped_edges = $&dropped_edges"
echo "supply_ua_running = $&supply_ua_running"
echo "supply_ua_stopped = $&supply_ua_stopped"
echo "stop_level_v = $&clk_stop_max"
echo "stopped_ok = $&stopped_ok"
echo "restart_ok = $&restart_ok"
quit 0
.endc
.end
