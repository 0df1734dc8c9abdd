trip points through the test pins by bisection, one decision per pixel period
* tp_pre where the input pairs of the buffer hand over
.param level=1.4 two=0
* thresholds 0.4 V either side of the rest level found by this bench at typical without mismatch (2.0639 V)
.param vth_high=2.4639 vth_low=1.6639
.include $ROOT/benches/core_fixture.inc
.save v(q_high) v(q_low) v(xcore.shifted)

.control
* period 0 at D = 0 gives the rest level; periods 1 to 8 bisect Evt_high, 9 to 16 Evt_low, each
* decided at the strobe that starts the next period; the windows hold eight sigma of the offset
let high_lo = 0.032
let high_hi = 0.050
let low_lo = -0.050
let low_hi = -0.032
let high_floor = high_lo
let high_ceiling = high_hi
let low_floor = low_lo
let low_ceiling = low_hi
let n = 1
let difference = 0
let decided = 9.06u
let last = 39.2u
alter vdifference dc = 0
stop when time ge 6.995u
tran 5n $&last
let shifted = v(xcore.shifted)
let rest = shifted[length(shifted) - 1]
let difference = (high_lo + high_hi) / 2
alter vdifference dc = $&difference
delete all
stop when time ge $&decided
resume
while n lt 17
  let q_high = v(q_high)
  let q_low = v(q_low)
  let high = q_high[length(q_high) - 1]
  let low = q_low[length(q_low) - 1]
  if n lt 9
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
  if n lt 9
    let difference = (high_lo + high_hi) / 2
  else
    let difference = (low_lo + low_hi) / 2
  end
  alter vdifference dc = $&difference
  let decided = decided + 2u
  if n lt 17
    delete all
    stop when time ge $&decided
  end
  resume
end
let trip_high = (high_lo + high_hi) / 2
let trip_low = (low_lo + low_hi) / 2
echo "rest_v = $&rest"

* a trip point within one step of its window edge was never crossed, so it gets no figure
let high_step = high_hi - high_lo
let low_step = low_hi - low_lo
let stuck = (trip_high - high_floor le high_step) + (high_ceiling - trip_high le high_step)
let stuck = stuck + (trip_low - low_floor le low_step) + (low_ceiling - trip_low le low_step)
if stuck gt 0
  echo "Error: a trip search ended at the edge of its window (Evt_high $&trip_high V, Evt_low $&trip_low V)"
else
  let trip_high_mv = trip_high * 1e3
  let trip_low_mv = trip_low * 1e3
  echo "trip_high_mv = $&trip_high_mv"
  echo "trip_low_mv = $&trip_low_mv"
end
.endc
.end
