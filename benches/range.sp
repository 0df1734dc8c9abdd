buffer input and output range
.include $ROOT/cells/top/buffer.spice

* more dc iterations a point, because at slow some points of the sweep on the
* extracted netlist otherwise fall back to a fresh operating point
.option method=gear reltol=1e-4 itl2=200
vdd vdda 0 {vdd}
vbias bias_supply 0 {vdd}
iib bias_supply ib 2u
rib bias_supply ib 10meg
iib_loop bias_supply ib_loop 2u
rib_loop bias_supply ib_loop 10meg

* follower for the transfer
vin source 0 dc 0.3 pwl(0 0.3 1u 0.3)
rmux source in 2k
xdut in out ib vdda 0 buffer
xw_out out 0 cparasitic c=700f

* tone injection in the closed loop, for the input-stage gm
* the 10 mV tone leaves under 1 mV across the input pairs
xloop in feedback out_loop ib_loop vdda 0 buffer_core
vinject feedback out_loop dc 0 sin(0 10m 1meg)
xw_out_loop out_loop 0 cparasitic c=700f

.control
* at slow the first point of the dc sweep is found only by the transient op,
* and its default 100 ns step can stop with "timestep too small"
optran 1 1 1 10n 10u 0
save v(in) v(out) v(out_loop) v(feedback)

* input staircase
* the gain at each level comes from one transient over the staircase, because a
* fresh operating point at each level does not converge on the extracted netlist
let hold = 1.5e-6
let settle = 0.5e-6
let levels = 52
let sample = 10e-9
let stop = levels*hold
let step = 0
let previous = 0.3
set points = ( 0 0.3 )
while step < levels - 1
  let step = step + 1
  let edge = step*hold
  let rise = edge + 100e-9
  let present = 0.3 + 0.05*step
  set points = ( $points $&edge $&previous $&rise $&present )
  let previous = present
end
alter @vin[pwl] = [ $points ]

* transfer
dc vin 0.3 2.85 0.01
let error_mv = 999
let offset_low_mv = 999
let offset_high_mv = 999
let handover_mv = 999
let error = abs(v(out) - v(in))
let error_max = -1
meas dc error_max max error
if error_max >= 0
  let error_mv = error_max*1e3
end

* offset on each input pair alone and the step between them
let offset = v(out) - v(in)
let offset_low = 1e30
let offset_high = 1e30
meas dc offset_low find offset at=0.5
meas dc offset_high find offset at=2.5
if abs(offset_low) < 1 & abs(offset_high) < 1
  let offset_low_mv = offset_low*1e3
  let offset_high_mv = offset_high*1e3
  let handover_mv = abs(offset_high - offset_low)*1e3
end
echo "error_mv = $&error_mv"
echo "offset_low_mv = $&offset_low_mv"
echo "offset_high_mv = $&offset_high_mv"
echo "handover_mv = $&handover_mv"

* gain at 1 MHz is gm over the compensation capacitance
tran $&sample $&stop 0 20n
linearize v(in) v(out_loop) v(feedback)
let gm_spread_pct = 999
let phase = 2*pi*1e6*time
let out_sin = (v(out_loop) - v(in))*sin(phase)
let out_cos = (v(out_loop) - v(in))*cos(phase)
let input_sin = (v(in) - v(feedback))*sin(phase)
let input_cos = (v(in) - v(feedback))*cos(phase)
let samples = length(time)
let gain_min = 1e30
let gain_max = 0
let measured = 0
let step = 0
while step < const.levels
  let first = floor((step * const.hold + const.settle) / const.sample + 0.5)
  let last = floor((step + 1) * const.hold / const.sample + 0.5) - 1
  if last < samples
    let level = mean(v(in)[first,last])
    let out_s = mean(out_sin[first,last])
    let out_c = mean(out_cos[first,last])
    let input_s = mean(input_sin[first,last])
    let input_c = mean(input_cos[first,last])
    let input_tone = sqrt(input_s^2 + input_c^2)
    if abs(level - 0.3 - 0.05*step) < 1e-3 & input_tone > 1e-5
      let measured = measured + 1
      let gain = sqrt(out_s^2 + out_c^2)/input_tone
      if gain < gain_min
        let gain_min = gain
      end
      if gain > gain_max
        let gain_max = gain
      end
    end
  end
  let step = step + 1
end
if measured < const.levels | gain_min < 1 | gain_max < gain_min
  echo "error: open-loop gain measured at $&measured levels only"
else
  let gm_spread_pct = (gain_max/gain_min - 1)*100
end
echo "gm_spread_pct = $&gm_spread_pct"
.endc
.end
