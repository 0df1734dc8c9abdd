trip points of the core at gain ten through the test pins by bisection, for the model's comparison
* tp_pre where the input pairs of the buffer hand over, as in the offset bench; vth_high and vth_low
* come from the model bench's block run and are held from the start, so a core rest level away from
* the blocks' moves both trip points
.param level=1.4 two=0
.include $ROOT/benches/core_fixture.inc
.save v(q_high) v(q_low) v(xcore.shifted)

.control
* four periods at D = 0 settle the rest level to 0.03 mV at the column; Evt_high is then bisected
* over seven periods and Evt_low over seven more, each decided at the strobe that starts the next
* period
let steps = 7
let high_lo = 0.032
let high_hi = 0.048
let low_lo = -0.048
let low_hi = -0.032
let high_floor = high_lo
let high_ceiling = high_hi
let low_floor = low_lo
let low_ceiling = low_hi
let decided = 12.995u
alter vdifference dc = 0
stop when time ge $&decided
tran 20n 41.2u
let shifted = v(xcore.shifted)
let rest = shifted[length(shifted) - 1]

let n = 1
let difference = (high_lo + high_hi) / 2
alter vdifference dc = $&difference
let decided = decided + 2.065u
delete all
stop when time ge $&decided
resume
while n le 2 * steps
  let q_high = v(q_high)
  let q_low = v(q_low)
  let high = q_high[length(q_high) - 1]
  let low = q_low[length(q_low) - 1]
  if n le steps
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
  if n le steps
    let difference = (high_lo + high_hi) / 2
  else
    let difference = (low_lo + low_hi) / 2
  end
  if n le 2 * steps
    alter vdifference dc = $&difference
    let decided = decided + 2u
    delete all
    stop when time ge $&decided
    resume
  end
end
let trip_high = (high_lo + high_hi) / 2
let trip_low = (low_lo + low_hi) / 2

* a trip point within one step of its window edge was never crossed, so it gets no figure
let high_step = high_hi - high_lo
let low_step = low_hi - low_lo
let stuck = (trip_high - high_floor le high_step) + (high_ceiling - trip_high le high_step)
let stuck = stuck + (trip_low - low_floor le low_step) + (low_ceiling - trip_low le low_step)
let trip_high_mv = trip_high * 1e3
let trip_low_mv = trip_low * 1e3
let step_mv = high_step * 1e3
if stuck gt 0
  echo "Error: a trip search ended at the edge of its window (Evt_high $&trip_high V, Evt_low $&trip_low V)"
else
  echo "rest_v = $&rest"
  echo "trip_high_mv = $&trip_high_mv"
  echo "trip_low_mv = $&trip_low_mv"
  echo "trip_step_mv = $&step_mv"
end
.endc
.end
