comparator: input offset by bisection, then resolution time from the pump caps
* ------------------------------------------------------------------------------
* comparator.sp   offset, strobe-to-up delay and kickback of the comparator
* ------------------------------------------------------------------------------
* Each bisection step strobes twice at a fixed differential and keeps the
* second decision, so the first one clears the latch's state from the step
* before. The mismatch sample stays the same across the steps of one run.

.param offset_mv = 0
.param before_mv = 0
.param r_source  = 1
.param strobes   = 4n
.param common    = {0.6*vdd}
.param edge      = 40p
.param switch_at = 5n

vdd vdd 0 {vdd}
vss vss 0 0

* inputs: the pump's 0.5 pF caps, fed through r_source
* The bisection uses 1 ohm, a stiff source. The delay runs use 20 kohm, so the
* caps float while the comparator resolves, as they do in the pump's hold, and
* still settle to a new input between strobes 100 ns apart.
vcm  cm    0 {common}
vinp src_p cm pwl(0 {before_mv/2000} {switch_at} {before_mv/2000} {switch_at+100p} {offset_mv/2000})
vinn src_n cm pwl(0 {-before_mv/2000} {switch_at} {-before_mv/2000} {switch_at+100p} {-offset_mv/2000})
rsp src_p cap_p {r_source}
rsn src_n cap_n {r_source}
xc_p cap_p vss cap_cmim w=18.2u l=18.2u
xc_n cap_n vss cap_cmim w=18.2u l=18.2u

* strobe with the logic driver's edges, high for one logic cycle at 2 GHz
vstrobe strobe 0 pulse(0 {vdd} 1n {edge} {edge} 1.96n {strobes})

xcomp cap_p cap_n strobe up vdd vss comparator

* wires and the logic's input (a buffer and its routed net, about 5 fF)
xw_cap_p cap_p  vss cparasitic c=3f
xw_cap_n cap_n  vss cparasitic c=3f
xw_up    up     vss cparasitic c=3f
xw_st    strobe vss cparasitic c=3f
xlogic   up     vss cparasitic c=5f

.csparam supply = {vdd}

.control
set num_threads=1
option method=gear reltol=1e-4
save up strobe cap_p cap_n

* ==============================================================================
* Offset: bisection over +-20 mV to 0.05 mV
* ==============================================================================

let low = -20
let high = 20
let steps = 0
let failed = 0
let low_end = supply
let high_end = 0
while steps < 10
  let middle = (low + high) / 2
  alterparam offset_mv = $&middle
  alterparam before_mv = $&middle
  reset
  tran 5p 8.5n
  meas tran decision find v(up) at=8.4n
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
alterparam before_mv = -20
reset
tran 5p 8.5n
meas tran at_low find v(up) at=8.4n
let low_end = at_low
destroy all
alterparam offset_mv = 20
alterparam before_mv = 20
reset
tran 5p 8.5n
meas tran at_high find v(up) at=8.4n
let high_end = at_high
destroy all
if low_end > 0.2 * supply
  let failed = 1
end
if high_end < 0.8 * supply
  let failed = 1
end
if failed = 1
  echo "comparator: the decision was undecided or the offset lies beyond 20 mV"
  quit 1
end
let offset = (low + high) / 2
echo "offset_mv = $&offset"

* ==============================================================================
* Resolution: 1 mV beyond the offset, after a decision the other way
* ==============================================================================
* The first strobe, at 20 mV the other way, leaves up at the opposite level,
* so the second strobe must flip it. Delay from the strobe's half swing to up
* within a tenth of the supply of its new level.
*
* The same runs give the kickback: the caps float on 20 kohm, so whatever the
* comparator pushes into them while it resolves stays there. The kick is the
* differential's largest excursion over the 0.5 ns after the strobe's half
* swing, from its value 50 ps before it, and the larger of the two runs.

alterparam r_source = 20k
alterparam strobes = 102n
let resolve_up = -1
let resolve_down = -1
let before_up = -1
let before_down = -1
let kick_up = 1e6
let kick_down = 1e6

let input = offset + 1
let start = offset - 20
alterparam offset_mv = $&input
alterparam before_mv = $&start
reset
tran 5p 104.5n
meas tran strobe_up when v(strobe)={vdd/2} rise=2
meas tran flip_up when v(up)={0.9*vdd} rise=1 from=100n
meas tran first_up find v(up) at=4.9n
let resolve_up = flip_up - strobe_up
let before_up = first_up
let kick_from = strobe_up - 50p
let kick_to = strobe_up + 0.5n
let differential = v(cap_p) - v(cap_n)
meas tran kick_start find differential at=kick_from
meas tran kick_high max differential from=kick_from to=kick_to
meas tran kick_low min differential from=kick_from to=kick_to
let kick_up = kick_high - kick_start
if abs(kick_low - kick_start) > abs(kick_up)
  let kick_up = kick_low - kick_start
end
destroy all

let input = offset - 1
let start = offset + 20
alterparam offset_mv = $&input
alterparam before_mv = $&start
reset
tran 5p 104.5n
meas tran strobe_down when v(strobe)={vdd/2} rise=2
meas tran flip_down when v(up)={0.1*vdd} fall=1 from=100n
meas tran first_down find v(up) at=4.9n
let resolve_down = flip_down - strobe_down
let before_down = first_down
let kick_from = strobe_down - 50p
let kick_to = strobe_down + 0.5n
let differential = v(cap_p) - v(cap_n)
meas tran kick_start find differential at=kick_from
meas tran kick_high max differential from=kick_from to=kick_to
meas tran kick_low min differential from=kick_from to=kick_to
let kick_down = kick_high - kick_start
if abs(kick_low - kick_start) > abs(kick_down)
  let kick_down = kick_low - kick_start
end

* A low up rests within the solver's voltage tolerance of ground, some nV
* either side, so only the -1 left by a failed measure counts as missing.
if before_up < -0.1 * supply | before_up > 0.2 * supply | before_down < 0.8 * supply | resolve_up <= 0 | resolve_down <= 0
  echo "comparator: the delay runs did not start from the opposite decision or did not flip"
  quit 1
end
if kick_up = 1e6 | kick_down = 1e6
  echo "comparator: the kickback measure failed"
  quit 1
end
let resolve_up_ns = resolve_up * 1e9
let resolve_down_ns = resolve_down * 1e9
let resolve_ns = resolve_up_ns
if resolve_down_ns > resolve_ns
  let resolve_ns = resolve_down_ns
end
echo "resolve_up_ns = $&resolve_up_ns"
echo "resolve_down_ns = $&resolve_down_ns"
echo "resolve_ns = $&resolve_ns"

let kick_mv = kick_up * 1e3
if abs(kick_down) > abs(kick_up)
  let kick_mv = kick_down * 1e3
end
echo "kick_mv = $&kick_mv"
quit 0
.endc
.end
