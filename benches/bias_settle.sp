bias_settle: settling of the bias lines after ibias turns on
* ------------------------------------------------------------------------------
* bias_settle.sp   bias line settling from a cold start
* ------------------------------------------------------------------------------
.param ibias_ua = 50

vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias pwl(0 0 10n 0 11n {ibias_ua*1u})
xbias ibias vb_da vb_lc vb_cp vb_dac vb_ps vdd vss bias

* consumer tail gates
xt_da  vdd vb_da  vss vss sg13_lv_nmos w=40u l=1u ng=4 ad=10.2p as=10.2p pd=62.7u ps=62.7u
xt_lc  vdd vb_lc  vss vss sg13_lv_nmos w=40u l=1u ng=4 ad=10.2p as=10.2p pd=62.7u ps=62.7u
xt_cp  vdd vb_cp  vss vss sg13_lv_nmos w=40u l=1u ng=4 ad=10.2p as=10.2p pd=62.7u ps=62.7u
xt_dac vdd vb_dac vss vss sg13_lv_nmos w=40u l=1u ng=4 ad=10.2p as=10.2p pd=62.7u ps=62.7u
xt_ps  vdd vb_ps  vss vss sg13_lv_nmos w=40u l=1u ng=4 ad=10.2p as=10.2p pd=62.7u ps=62.7u

.control
set num_threads=1
option method=gear reltol=1e-4
save ibias vb_da vb_dac vb_ps
tran 1n 4u uic

* preset every figure so that a failed measure is caught
let vb_final = -1
let settle_1pct = -1
let settle_0p1pct = -1
meas tran vb_final find v(vb_dac) at=3.9u
let target_lo = 0.99 * vb_final
let target_hi = 0.999 * vb_final
meas tran settle_1pct when v(vb_dac)=target_lo rise=1
meas tran settle_0p1pct when v(vb_dac)=target_hi rise=1
if vb_final < 0 | settle_1pct < 0 | settle_0p1pct < 0
  echo "bias_settle: a measure failed"
  quit 1
end

let settle_1pct_us = (settle_1pct - 10n) * 1e6
let settle_0p1pct_us = (settle_0p1pct - 10n) * 1e6
let tau_ns = (settle_0p1pct - settle_1pct) / ln(10) * 1e9
echo "vb_dac_v = $&vb_final"
echo "settle_1pct_us = $&settle_1pct_us"
echo "settle_0p1pct_us = $&settle_0p1pct_us"
echo "tau_ns = $&tau_ns"
quit 0
.endc
.end
