trip points at gain ten and two through the test pins by bisection, one decision per pixel period
* tp_pre where the input pairs of the buffer hand over
.param level=1.4 two=0
* thresholds 0.4 V either side of the rest level found by this bench at typical without mismatch in
* its gain-two period (rest_two_v, 1.88116 V), because rest_v (1.92826 V) is read in the first period
* after power-up while the amplifier output still rises
.param vth_high=2.28116 vth_low=1.48116
.include $ROOT/benches/core_fixture.inc
.save v(q_high) v(q_low) v(xcore.shifted) v(vddd)

.control
* each gain opens with a period at D = 0 for the rest level, then bisects Evt_high and then Evt_low,
* five periods each at gain ten and six at gain two, each decided at the strobe that starts the next
* period; the windows hold at least eight sigma of the offset and steps of about 0.3 and 0.6 mV
let last = 53.2u
let pass = 0
let decided = 6.995u
alter vdifference dc = 0
stop when time ge $&decided
* the longest step is 5 ns, as in the whole-circuit decks: at 20 ns some samples stopped with every
* node NaN at the strobe of the first search step (design notes)
tran 5n $&last
while pass lt 2
  let shifted = v(xcore.shifted)
  let rest = shifted[length(shifted) - 1]
  if pass eq 0
    let steps = 5
    let high_lo = 0.0365
    let high_hi = 0.0455
    let low_lo = -0.0455
    let low_hi = -0.0365
  else
    let steps = 6
    let high_lo = 0.188
    let high_hi = 0.224
    let low_lo = -0.224
    let low_hi = -0.188
  end
  let high_floor = high_lo
  let high_ceiling = high_hi
  let low_floor = low_lo
  let low_ceiling = low_hi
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
    echo "step $&pass $&n $&difference $&high $&low"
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
  if stuck gt 0
    echo "Error: a trip search ended at the edge of its window (pass $&pass, Evt_high $&trip_high V, Evt_low $&trip_low V)"
  else
    if pass eq 0
      echo "rest_v = $&rest"
      echo "trip_high_mv = $&trip_high_mv"
      echo "trip_low_mv = $&trip_low_mv"
    else
      echo "rest_two_v = $&rest"
      echo "trip_high_two_mv = $&trip_high_mv"
      echo "trip_low_two_mv = $&trip_low_mv"
    end
  end

* gain two: groups 2 and 3 follow group 1 from the next period on, which first gives the rest level
  if pass eq 0
    let supply = v(vddd)
    let logic = supply[length(supply) - 1]
    alter @vgain_out[pulse] = [ 0 $&logic 4.04u 2n 2n 998n 2u ]
    alter @vgain_ref[pulse] = [ 0 $&logic 5.08u 2n 2n 918n 2u ]
    alter vdifference dc = 0
    let decided = decided + 1.935u
    delete all
    stop when time ge $&decided
  end
  let pass = pass + 1
  resume
end
.endc
.end
