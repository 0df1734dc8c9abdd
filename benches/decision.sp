comparator decision time and offset

.option method=gear reltol=1e-4

vdda vdda 0 {vdd}
vddd vddd 0 {vdd_logic}
iib vdda ib 2u
rib vdda ib 10meg

* amplifier output through 1 kohm into the shift follower
vamp amp_src 0 1.1
ramp amp_src amp 1k
xfollow amp sig ib vdda 0 shift_follower

* threshold as a settable base plus a step, through 1 kohm
vbase base 0 2.05
vstep th_src base 0
rth th_src th 1k
vlow low_src 0 1.5
rlow low_src low 1k

* strobe, complement and reset through 2 kohm, reset asserted again across the sixth strobe
vstrobe strobe_src 0 pulse(0 {vdd} 1u 2n 2n 998n 2u)
rstrobe strobe_src strobe 2k
vstrobe_n strobe_n_src 0 pulse({vdd} 0 1u 2n 2n 998n 2u)
rstrobe_n strobe_n_src strobe_n 2k
vrst rst_src 0 pwl(0 0 0.3u 0 0.302u {vdd_logic} 9.5u {vdd_logic} 9.502u 0 11.5u 0 11.502u {vdd_logic})
rrst rst_src rst_n 2k

* comparator under test with its low neighbour as a load
xhigh sig th strobe strobe_n rst_n q vdda vddd 0 comparator
xlow low sig strobe strobe_n rst_n q_low vdda vddd 0 comparator
xcq q 0 cparasitic c=10f
xcql q_low 0 cparasitic c=10f

.control
save v(strobe) v(q) v(sig) v(th) v(th_src) v(vdda) v(vddd)
let time_worst = 0
let offset_rest = 0
let errors = 0
let low_mv = 0
let high_mv = 0
let middle_mv = 0
let step = 0
let index = 0
let kick_worst = 0
let release_worst = 0

* amplifier output at 0.5, 1.1 and 1.7 V, the ends and the rest level of its range
foreach tag bottom rest top
  if const.index = 0
    alter vamp dc = 0.5
  end
  if const.index = 1
    alter vamp dc = 1.1
  end
  if const.index = 2
    alter vamp dc = 1.7
  end
  alter @vstep[pwl] = [ 0 0 1u 0 ]
  op
  set level_sig = $&v(sig)
  echo "input_{$tag}_v = $level_sig"

  * trip point by bisection, one decision a run
  let const.low_mv = -8
  let const.high_mv = 8
  let const.step = 0
  while const.step < 10
    let const.middle_mv = (const.low_mv + const.high_mv)/2
    let threshold = $level_sig - const.middle_mv*1m
    alter vbase dc = $&threshold
    tran 10n 1.05u
    let decided = 0
    meas tran decided find v(q) at=1.04u
    if decided > v(vddd)[0]/2
      let const.high_mv = const.middle_mv
    else
      let const.low_mv = const.middle_mv
    end
    let const.step = const.step + 1
  end
  let trip_mv = (const.low_mv + const.high_mv)/2
  if abs(trip_mv) > 7.9
    echo "error: the trip point lies outside the bisection range"
    let const.errors = const.errors + 1
  end
  echo "offset_{$tag}_mv = $&trip_mv"
  if const.index = 1
    let const.offset_rest = trip_mv
  end

  * five decisions 1 mV either side of the trip point, q toggling each time
  let threshold = $level_sig - trip_mv*1m
  alter vbase dc = $&threshold
  alter @vstep[pwl] = [ 0 -1m 2.5u -1m 2.502u 1m 4.5u 1m 4.502u -1m 6.5u -1m 6.502u 1m 8.5u 1m 8.502u -1m ]
  tran 10n 12u
  let strobe_half = v(vdda)[0]/2
  let q_half = v(vddd)[0]/2
  let level_worst = 0
  let k = 1
  while k <= 4
    let delay = 1
    meas tran delay trig v(strobe) val=$&strobe_half rise=$&k targ v(q) val=$&q_half cross=$&k
    let state = 0
    let t_hold = 1.9u + (k - 1)*2u
    meas tran state find v(q) at=$&t_hold
    let expected = k % 2
    if abs(state - expected*2*q_half) > q_half
      let const.errors = const.errors + 1
      let delay = 1
    end
    if delay > level_worst
      let level_worst = delay
    end
    let k = k + 1
  end

  * disturbance of both inputs in the first 50 ns of a decision and after the strobe falls
  let sig_error = abs(v(sig) - $level_sig)
  let th_error = abs(v(th) - v(th_src))
  let kick = 0
  let kick_th = 0
  let release = 0
  let release_th = 0
  meas tran kick max sig_error from=1u to=1.05u
  meas tran kick_th max th_error from=1u to=1.05u
  meas tran release max sig_error from=2u to=2.2u
  meas tran release_th max th_error from=2u to=2.2u
  if kick_th > kick
    let kick = kick_th
  end
  if release_th > release
    let release = release_th
  end
  let kick = kick*1e3
  let release = release*1e3
  if kick > const.kick_worst
    let const.kick_worst = kick
  end
  if release > const.release_worst
    let const.release_worst = release
  end

  * reset clears q after the fifth decision and holds it through the sixth
  let cleared = 1
  let held = 1
  let before = 0
  meas tran before find v(q) at=9.4u
  meas tran cleared find v(q) at=9.9u
  meas tran held find v(q) at=11.4u
  if before < q_half
    let const.errors = const.errors + 1
  end
  if cleared > q_half
    echo "error: reset did not clear q"
    let const.errors = const.errors + 1
  end
  if held > q_half
    echo "error: a decision set q while reset was asserted"
    let const.errors = const.errors + 1
  end
  let level_ns = level_worst*1e9
  echo "time_{$tag}_ns = $&level_ns"
  if level_worst > const.time_worst
    let const.time_worst = level_worst
  end
  let const.index = const.index + 1
end

setplot const
let time_ns = time_worst*1e9
let offset_mv = offset_rest
if errors > 0
  echo "error: $&errors decisions were wrong or missing"
  let time_ns = 1e3
end
echo "kickback_mv = $&kick_worst"
echo "release_kick_mv = $&release_worst"
echo "decision_errors = $&errors"
echo "time_ns = $&time_ns"
echo "offset_mv = $&offset_mv"
.endc
.end
