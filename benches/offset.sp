trip points through the test pins by bisection, one decision per pixel period
* tp_pre where the input pairs of the buffer hand over
.param level=1.4
* thresholds 0.4 V either side of the rest level found by this bench at typical without mismatch (2.0639 V)
.param vth_high=2.4639 vth_low=1.6639
.include $ROOT/benches/core_fixture.inc
.save v(q_high) v(q_low) v(xcore.shifted)

.control
* period 0 at D = 0 gives the rest level; periods 1 to 10 bisect Evt_high, 11 to 20 Evt_low, each
* decided at the strobe that starts the next period
let high_lo = 0.02
let high_hi = 0.07
let low_lo = -0.07
let low_hi = -0.02
let n = 1
let difference = 0
let decided = 9.06u
let last = 45.2u
alter vdifference dc = 0
stop when time ge 6.995u
tran 50n $&last
let shifted = v(xcore.shifted)
let rest = shifted[length(shifted) - 1]
let difference = (high_lo + high_hi) / 2
alter vdifference dc = $&difference
delete all
stop when time ge $&decided
resume
while n lt 21
  let q_high = v(q_high)
  let q_low = v(q_low)
  let high = q_high[length(q_high) - 1]
  let low = q_low[length(q_low) - 1]
  if n lt 11
    if high gt 0.6
      let high_hi = difference
    else
      let high_lo = difference
    end
  else
    if low gt 0.6
      let low_lo = difference
    else
      let low_hi = difference
    end
  end
  echo "step $&n $&difference $&high $&low"
  let n = n + 1
  if n lt 11
    let difference = (high_lo + high_hi) / 2
  else
    let difference = (low_lo + low_hi) / 2
  end
  alter vdifference dc = $&difference
  let decided = decided + 2u
  if n lt 21
    delete all
    stop when time ge $&decided
  end
  resume
end
let trip_high = (high_lo + high_hi) / 2 * 1e3
let trip_low = (low_lo + low_hi) / 2 * 1e3
echo "trip_high_mv = $&trip_high"
echo "trip_low_mv = $&trip_low"
echo "rest_v = $&rest"
.endc
.end
