pump_sense: charge pump reading a known 48 percent clock at 2 GHz
* ------------------------------------------------------------------------------
* pump_sense.sp   charge pump integrating a known duty error
* ------------------------------------------------------------------------------
.param sense_fin    = 2e9
.param sense_duty   = 0.48
.param period       = {1/sense_fin}
.param edge         = 30p
.param release      = 5n
.param cycles       = 54
.param window       = {cycles*period}
.param pump_current = 40u
.param cap_value    = 0.5p

vdd      vdd      0 {vdd}
vss      vss      0 0
vdd_pump vdd_pump 0 {vdd}

* ==============================================================================
* Bias
* ==============================================================================

ibias vdd ibias 50u
xbias ibias vb_da vb_lc vb_cp vb_dac vb_ps vdd vss bias

* ==============================================================================
* Clock: ideal edges squared up by a two-stage driver into 50 fF
* ==============================================================================

vclk clk_src 0 pulse(0 {vdd} 100p {edge} {edge} {sense_duty*period-edge} {period})
xdrv1_n clk_mid clk_src vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdrv1_p clk_mid clk_src vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdrv2_n clk_out clk_mid vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
xdrv2_p clk_out clk_mid vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
xload_out clk_out vss cparasitic c=50f
xw_out    clk_out vss cparasitic c=6f

* ==============================================================================
* Charge pump under test, enabled at a fixed clock phase
* ==============================================================================
* The dump holds both caps at vcm_ref until release, where cp_en rises, as
* the logic leaves them at the start of every window, so no node is given an
* initial condition. cp_en is high for the 54 cycles that a fine window
* pumps, and the strobe would come a logic cycle (four input cycles) after it
* falls. The pump finishes the clock pulses under way when cp_en falls, so
* the window is read at the strobe.

vcp_en    cp_en    0 pwl(0 0 {release} 0 {release+40p} {vdd} {release+window} {vdd} {release+window+40p} 0)
vcp_boost cp_boost 0 0
vana_sel  ana_sel  0 0
vdump     dump     0 pwl(0 {vdd} {release} {vdd} {release+40p} 0)

xpump clk_out cp_en cp_boost dump ana_sel cap_p cap_n vctrl_p vctrl_n vcm_ref vb_cp
+ vdd_pump vss charge_pump

* next stages and wires
xw_cap_p  cap_p   vss cparasitic c=3f
xw_cap_n  cap_n   vss cparasitic c=3f
xw_ctrl_p vctrl_p vss cparasitic c=8f
xw_ctrl_n vctrl_n vss cparasitic c=8f
xw_cm     vcm_ref vss cparasitic c=4f

.param strobe = {release+window+4*period}
.param hold   = {release+window+4*period-500p}
.csparam release={release} period={period} cycles={cycles} window={window} strobe={strobe} hold={hold}
.csparam pump_current={pump_current} cap_value={cap_value} sense_duty={sense_duty} vdd={vdd}

.control
option method=gear reltol=1e-4
save clk_out cap_p cap_n vcm_ref vdd_pump#branch
tran 10p 36n

* preset every figure so that a failed measure is caught
let start_mv = -1e3
let error_mv = -1e3
let hold_drift_mv = -1e3
let clock_duty_pct = -1
let high_sum = 0
let failed = 0

let t_start = release + 20p
let t_end = strobe
meas tran v_p0 find v(cap_p) at=$&t_start
meas tran v_n0 find v(cap_n) at=$&t_start
meas tran v_p1 find v(cap_p) at=$&t_end
meas tran v_n1 find v(cap_n) at=$&t_end
meas tran i_pump avg vdd_pump#branch from=$&t_start to=$&t_end

* hold: the last half nanosecond before the strobe, when the pump has parked
meas tran v_ph find v(cap_p) at=$&hold
meas tran v_nh find v(cap_n) at=$&hold
meas tran v_ps find v(cap_p) at=$&strobe
meas tran v_ns find v(cap_n) at=$&strobe

* clock duty at the pump input, cycle by cycle over the window
let k = 0
while k < cycles
  let t_from = t_start + k * period
  let t_to = t_from + period
  meas tran t_rise when v(clk_out)={vdd/2} rise=1 from=$&t_from to=$&t_to
  meas tran t_fall when v(clk_out)={vdd/2} fall=1 from=$&t_rise
  if t_fall > t_rise
    let high_sum = high_sum + t_fall - t_rise
  else
    let failed = 1
  end
  let k = k + 1
end
if failed = 0
  let clock_duty_pct = 100 * high_sum / window
end

let start_mv = 1e3 * (v_p0 - v_n0)
let error_mv = 1e3 * (v_p1 - v_n1) - start_mv
let full_mv = 1e3 * pump_current * window / cap_value
let expected_mv = full_mv * (1 - 2 * sense_duty)
let expected_meas_mv = full_mv * (1 - 2 * clock_duty_pct / 100)
let sensed_duty_pct = 50 * (1 - error_mv / full_mv)
let sense_error_pct = sensed_duty_pct - clock_duty_pct
let cm_start_v = (v_p0 + v_n0) / 2
let cm_end_v = (v_p1 + v_n1) / 2
let pump_ua = -1e6 * i_pump
let hold_drift_mv = 1e3 * ((v_ps - v_ns) - (v_ph - v_nh))

echo "clock_duty_pct = $&clock_duty_pct"
echo "start_mv = $&start_mv"
echo "error_mv = $&error_mv"
echo "expected_mv = $&expected_mv"
echo "expected_meas_mv = $&expected_meas_mv"
echo "sensed_duty_pct = $&sensed_duty_pct"
echo "sense_error_pct = $&sense_error_pct"
echo "cm_start_v = $&cm_start_v"
echo "cm_end_v = $&cm_end_v"
echo "pump_supply_ua = $&pump_ua"
echo "hold_drift_mv = $&hold_drift_mv"

* A wrong sign reads as a sense error of several points, which the row
* judges, so the run itself fails only on a failed measure.
if failed = 1 | clock_duty_pct < 0
  echo "pump_sense: a clock measure failed"
  quit 1
end
quit 0
.endc
.end
