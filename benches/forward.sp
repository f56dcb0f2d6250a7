forward: duty of clk_out through duty_amp and level_converter
* ------------------------------------------------------------------------------
* forward.sp   forward path duty, offsets and supply current
* ------------------------------------------------------------------------------
* fin, duty_in, vdd and temp come from the run script.
.param vdac_diff = 0
.param vctrl_diff = 0

.param period = {1/fin}
.param edge   = 62.5p
.param cycles = 16

* ==============================================================================
* Supplies and bias
* ==============================================================================
vdd    vdd    0 {vdd}
vdd_da vdd_da 0 {vdd}
vdd_lc vdd_lc 0 {vdd}
vss    vss    0 0
ibias  vdd ibias 50u
xbias  ibias vb_da vb_lc vb_cp vb_dac vb_ps vdd vss bias

* ==============================================================================
* Input clock behind 50 ohm
* ==============================================================================
vsrc_p src_p 0 pulse(0.7 0.9 0 {edge} {edge} {duty_in/100*period - edge} {period})
vsrc_n src_n 0 pulse(0.9 0.7 0 {edge} {edge} {duty_in/100*period - edge} {period})
rsrc_p src_p clk_in_p 50
rsrc_n src_n clk_in_n 50

* ==============================================================================
* Offsets
* ==============================================================================
vdac_p  vdac_p  0 {vdd - 0.2 + vdac_diff/2}
vdac_n  vdac_n  0 {vdd - 0.2 - vdac_diff/2}
vctrl_p vctrl_p 0 {0.6*vdd + vctrl_diff/2}
vctrl_n vctrl_n 0 {0.6*vdd - vctrl_diff/2}

* ==============================================================================
* Forward path and loads
* ==============================================================================
xamp  clk_in_p clk_in_n vctrl_p vctrl_n vdac_p vdac_n da_p da_n vb_da vdd_da vss duty_amp
xconv da_p da_n clk_out vb_lc vdd_lc vss level_converter
cload clk_out 0 50f

xw_in_p clk_in_p vss cparasitic c=8f
xw_in_n clk_in_n vss cparasitic c=8f
xw_da_p da_p     vss cparasitic c=3f
xw_da_n da_n     vss cparasitic c=3f

* period in ns and cycle count, read back by the measurements
vperiod period_ns 0 {period*1e9}
rperiod period_ns 0 1meg
vcycles cycle_count 0 {cycles}
rcycles cycle_count 0 1meg

.tran 5p {cycles*period}

.control
set num_threads=1
save clk_out clk_in_p clk_in_n da_p da_n vdd period_ns cycle_count vdd_da#branch vdd_lc#branch
run

let period = v(period_ns)[0] * 1e-9
let cycles = v(cycle_count)[0]
let half = v(vdd)[0] / 2
let low10 = 0.1 * v(vdd)[0]
let high90 = 0.9 * v(vdd)[0]
let tstart = (cycles - 7.5) * period
let da_diff = v(da_p) - v(da_n)
let da_cm = (v(da_p) + v(da_n)) / 2

* duty of clk_out over the last six whole cycles
let first = -1
meas tran first when v(clk_out)=$&half rise=1 from=$&tstart
if first < 0
  let out_level = v(clk_out)
  let final_level = out_level[length(out_level) - 1]
  let duty_pct = 100 * (final_level gt half)
  echo "forward: clk_out has no edges"
  echo "duty_pct = $&duty_pct"
  quit 0
end
let now = first
let high = 0
repeat 6
  meas tran fall_at when v(clk_out)=$&half fall=1 from=$&now
  meas tran rise_at when v(clk_out)=$&half rise=1 from=$&fall_at
  let high = high + fall_at - now
  let now = rise_at
end
let last = now
let duty_pct = 100 * high / (last - first)

* duty at the amplifier output, same window
let now = first - period
meas tran first_da when da_diff=0 rise=1 from=$&now
let now = first_da
let high = 0
repeat 6
  meas tran fall_at when da_diff=0 fall=1 from=$&now
  meas tran rise_at when da_diff=0 rise=1 from=$&fall_at
  let high = high + fall_at - now
  let now = rise_at
end
let duty_da_pct = 100 * high / (now - first_da)
let converter_shift_pct = duty_pct - duty_da_pct

* edges, swing and currents
let next_rise = first + 0.6 * period
meas tran rise_time trig v(clk_out) val=$&low10 rise=1 td=$&next_rise targ v(clk_out) val=$&high90 rise=1 td=$&next_rise
meas tran fall_time trig v(clk_out) val=$&high90 fall=1 td=$&first targ v(clk_out) val=$&low10 fall=1 td=$&first
let rise_ps = rise_time * 1e12
let fall_ps = fall_time * 1e12
meas tran da_cm_avg avg da_cm from=$&first to=$&last
meas tran da_swing_pp pp da_diff from=$&first to=$&last
meas tran i_da_a avg vdd_da#branch from=$&first to=$&last
meas tran i_lc_a avg vdd_lc#branch from=$&first to=$&last
let i_da_ua = -1e6 * i_da_a
let i_lc_ua = -1e6 * i_lc_a

echo "duty_pct = $&duty_pct"
echo "duty_da_pct = $&duty_da_pct"
echo "converter_shift_pct = $&converter_shift_pct"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "da_cm_v = $&da_cm_avg"
echo "da_swing_v = $&da_swing_pp"
echo "i_da_ua = $&i_da_ua"
echo "i_lc_ua = $&i_lc_ua"
quit 0
.endc
.end
