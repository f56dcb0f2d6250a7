dac_step: current_dac levels, step and major-carry settling
* ------------------------------------------------------------------------------
* dac_step.sp   current DAC levels and mid-scale settling
* ------------------------------------------------------------------------------
.param edge = 40p

* supplies and bias
vdd     vdd     0 {vdd}
vdd_dac vdd_dac 0 {vdd}
vss     vss     0 0
ibias   vdd ibias dc 50u
xbias   ibias vb_da vb_lc vb_cp vb_dac vb_ps vdd vss bias

* code sequence 0, 127, 128, 255
* Bits 0 to 6 switch together, bit 7 alone, so the 127 to 128 step at 10 ns
* moves every cell at once.
vlow  low  0 pwl(0 0 4n 0 {4n+edge} {vdd} 10n {vdd} {10n+edge} 0 16n 0 {16n+edge} {vdd})
vhigh code7 0 pwl(0 0 10n 0 {10n+edge} {vdd})
rb0 low code0 1
rb1 low code1 1
rb2 low code2 1
rb3 low code3 1
rb4 low code4 1
rb5 low code5 1
rb6 low code6 1

xdac code0 code1 code2 code3 code4 code5 code6 code7 vdac_p vdac_n vb_dac vdd_dac vss current_dac

* duty_amp DAC pair gates and wires
xg_p    vdac_p vss cparasitic c=15f
xg_n    vdac_n vss cparasitic c=15f
xw_p    vdac_p vss cparasitic c=4f
xw_n    vdac_n vss cparasitic c=4f
xw_c0   code0  vss cparasitic c=3f
xw_c1   code1  vss cparasitic c=3f
xw_c2   code2  vss cparasitic c=3f
xw_c3   code3  vss cparasitic c=3f
xw_c4   code4  vss cparasitic c=3f
xw_c5   code5  vss cparasitic c=3f
xw_c6   code6  vss cparasitic c=3f
xw_c7   code7  vss cparasitic c=3f

.control
set num_threads=1
option method=gear reltol=1e-5
save vdac_p vdac_n vdd_dac#branch
tran 5p 22n

let vdiff = v(vdac_p) - v(vdac_n)
let vcm = (v(vdac_p) + v(vdac_n)) / 2
let idd = -vdd_dac#branch

* preset every figure so that a failed measure is caught
let d0 = -9
let d127 = -9
let d128 = -9
let d255 = -9
let cm128 = -9
let settle_up = -1
let settle_down = -1
meas tran d0    find vdiff at=3.9n
meas tran d127  find vdiff at=9.9n
meas tran d128  find vdiff at=15.9n
meas tran d255  find vdiff at=21.9n
meas tran cm128 find vcm at=15.9n
meas tran idd_avg avg idd from=11n to=15.9n

* settling band of 1% of the step around the final value
let step = d128 - d127
let band_hi = d128 + 0.01 * abs(step)
let band_lo = d128 - 0.01 * abs(step)
meas tran settle_up   when vdiff=band_hi cross=last from=10n to=15.9n
meas tran settle_down when vdiff=band_lo cross=last from=10n to=15.9n

let settle = max(settle_up, settle_down)
if settle < 10n
  let settle = 10n
end
let settle_ns = (settle - 10n) * 1e9
let lsb_ideal_mv = (d255 - d0) / 255 * 1e3
let step_mv = step * 1e3
let dnl_carry_lsb = step_mv / lsb_ideal_mv - 1
let supply_ua = idd_avg * 1e6

echo "vdac_diff_code0_v = $&d0"
echo "vdac_diff_code127_v = $&d127"
echo "vdac_diff_code128_v = $&d128"
echo "vdac_diff_code255_v = $&d255"
echo "vdac_cm_v = $&cm128"
echo "step_mv = $&step_mv"
echo "lsb_mv = $&lsb_ideal_mv"
echo "dnl_carry_lsb = $&dnl_carry_lsb"
echo "settle_ns = $&settle_ns"
echo "supply_ua = $&supply_ua"
quit 0
.endc
.end
