forward: forward path of the whole corrector held in reset at one code
* ------------------------------------------------------------------------------
* forward.sp   forward path duty, converter shift and neutral control
* ------------------------------------------------------------------------------
* The whole corrector is held in reset with code_init = code, so the duty
* amplifier sees the real DAC and the real neutral of the charge pump, and
* every block loads its neighbours as in use. fin and duty_in come from the
* run; code defaults to the middle of the range.

.param code   = 128
.param cycles = 24

.include $ROOT/circuits/mundcc.spice
.include $ROOT/benches/clock_source.spice

* ==============================================================================
* Supplies, clock and reset
* ==============================================================================

vdd    vdd 0 {vdd}
vss    vss 0 0
ibias  vdd ibias 50u
xsource clk_in_p clk_in_n clock_source fin={fin} duty={duty_in}
cload  clk_out 0 50f

* reset asserted by an edge, because the logic evaluates only on events
vrst   rst_n 0 pwl(0 {vdd} 20p {vdd} 60p 0)

* code_init bits of the code parameter
vinit0 init0 0 {vdd*(floor(code/1)   - 2*floor(code/2))}
vinit1 init1 0 {vdd*(floor(code/2)   - 2*floor(code/4))}
vinit2 init2 0 {vdd*(floor(code/4)   - 2*floor(code/8))}
vinit3 init3 0 {vdd*(floor(code/8)   - 2*floor(code/16))}
vinit4 init4 0 {vdd*(floor(code/16)  - 2*floor(code/32))}
vinit5 init5 0 {vdd*(floor(code/32)  - 2*floor(code/64))}
vinit6 init6 0 {vdd*(floor(code/64)  - 2*floor(code/128))}
vinit7 init7 0 {vdd*(floor(code/128) - 2*floor(code/256))}

xdut vdd vss clk_in_p clk_in_n clk_out ibias rst_n
+ init0 init1 init2 init3 init4 init5 init6 init7
+ vss vss code0 code1 code2 code3 code4 code5 code6 code7 frozen mundcc

* The correct bench's settings: against Gear's rule at reltol = 1e-4 they
* moved every figure of the 48 runs by at most 0.055 point (converter shift)
* and 0.006 mV (analog control); at tt, 2 GHz, 35 % the run took 21 s of
* analysis against 72 s (design notes 1.50)
.options method=trap reltol=1e-3 abstol=1e-9 vntol=1e-4 rshunt=1e9
.save clk_out vdd xdut.da_p xdut.da_n xdut.vctrl_p xdut.vctrl_n xdut.vcm_ref
+ xdut.vdac_p xdut.vdac_n
.csparam period = {1/fin}
.csparam cycles = {cycles}
.tran 10p {cycles/fin}

.control
run

let half = v(vdd)[0] / 2
let tstart = (cycles - 7.5) * period
let da_diff = v(xdut.da_p) - v(xdut.da_n)
let vctrl_diff = v(xdut.vctrl_p) - v(xdut.vctrl_n)
let vctrl_cm_err = (v(xdut.vctrl_p) + v(xdut.vctrl_n)) / 2 - v(xdut.vcm_ref)
let vdac_diff = v(xdut.vdac_p) - v(xdut.vdac_n)

* controls over the last six input periods, which need no output edge
let t_from = (cycles - 6) * period
let t_to = cycles * period
meas tran vctrl_diff_avg avg vctrl_diff from=$&t_from to=$&t_to
meas tran vctrl_diff_pp pp vctrl_diff from=$&t_from to=$&t_to
meas tran vctrl_cm_avg avg vctrl_cm_err from=$&t_from to=$&t_to
meas tran vdac_diff_avg avg vdac_diff from=$&t_from to=$&t_to
meas tran vdac_p_pp pp v(xdut.vdac_p) from=$&t_from to=$&t_to
let vctrl_diff_mv = 1e3 * vctrl_diff_avg
let vctrl_ripple_mv = 1e3 * vctrl_diff_pp
let vctrl_cm_mv = 1e3 * vctrl_cm_avg
let vdac_diff_mv = 1e3 * vdac_diff_avg
let vdac_ripple_mv = 1e3 * vdac_p_pp
echo "vctrl_diff_mv = $&vctrl_diff_mv"
echo "vctrl_ripple_mv = $&vctrl_ripple_mv"
echo "vctrl_cm_mv = $&vctrl_cm_mv"
echo "vdac_diff_mv = $&vdac_diff_mv"
echo "vdac_ripple_mv = $&vdac_ripple_mv"

* a clock that does not toggle in the window reads 0 or 100 % by its level
let first = -1
meas tran first when v(clk_out)=$&half rise=1 from=$&tstart
if first < 0
  let out_level = v(clk_out)
  let final_level = out_level[length(out_level) - 1]
  let duty_pct = 100 * (final_level gt half)
  echo "forward: clk_out has no edges in the read window"
  echo "duty_pct = $&duty_pct"
  echo "stopped = 1"
  quit 0
end

* duty of clk_out over six whole cycles that start in the window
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

* duty at the amplifier output, six whole cycles from the same point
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

echo "duty_pct = $&duty_pct"
echo "duty_da_pct = $&duty_da_pct"
echo "converter_shift_pct = $&converter_shift_pct"
echo "stopped = 0"
quit 0
.endc
.end
