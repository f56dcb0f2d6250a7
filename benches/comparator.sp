comparator: input offset by bisection of a static differential
* ------------------------------------------------------------------------------
* comparator.sp   input-referred offset of the comparator
* ------------------------------------------------------------------------------
* Each step strobes twice at a fixed differential and keeps the second
* decision, so the first one clears the latch's state from the step before.
* The mismatch sample stays the same across the steps of one run.

.param offset_mv = 0
.param common    = {0.6*vdd}
.param edge      = 40p

vdd vdd 0 {vdd}
vss vss 0 0

vcm  cm    0 {common}
vinp cap_p cm {offset_mv/2000}
vinn cap_n cm {-offset_mv/2000}
vstrobe strobe 0 pulse(0 {vdd} 1n {edge} {edge} 0.96n 2n)

xcomp cap_p cap_n strobe up vdd vss comparator

* wires and the logic's input
xw_cap_p cap_p  vss cparasitic c=3f
xw_cap_n cap_n  vss cparasitic c=3f
xw_up    up     vss cparasitic c=3f
xw_st    strobe vss cparasitic c=3f

.csparam supply = {vdd}

.control
set num_threads=1
option method=gear reltol=1e-4
save up

* bisection over +-20 mV to 0.05 mV
let low = -20
let high = 20
let steps = 0
let failed = 0
let low_end = supply
let high_end = 0
while steps < 10
  let middle = (low + high) / 2
  alterparam offset_mv = $&middle
  reset
  tran 5p 4.5n
  meas tran decision find v(up) at=4.4n
  if decision > 0.8 * supply
    let high = middle
  else
    if decision < 0.2 * supply
      let low = middle
    else
      let failed = 1
    end
  end
  destroy all
  let steps = steps + 1
end

* both ends must decide the other way, or the offset lies outside the search
alterparam offset_mv = -20
reset
tran 5p 4.5n
meas tran at_low find v(up) at=4.4n
let low_end = at_low
destroy all
alterparam offset_mv = 20
reset
tran 5p 4.5n
meas tran at_high find v(up) at=4.4n
let high_end = at_high
if low_end > 0.2 * supply
  let failed = 1
end
if high_end < 0.8 * supply
  let failed = 1
end

if failed = 0
  let offset = (low + high) / 2
  echo "offset_mv = $&offset"
else
  echo "comparator: the decision was undecided or the offset lies beyond 20 mV"
end
quit 0
.endc
.end
