buffer input and output range
.include $ROOT/cells/top/buffer.spice

.option method=gear reltol=1e-4
vdd vdda 0 {vdd}
vbias bias_supply 0 {vdd}
iib bias_supply ib 2u
rib bias_supply ib 10meg
iib_loop bias_supply ib_loop 2u
rib_loop bias_supply ib_loop 10meg

* follower for the transfer
vin source 0 1.5
rmux source in 2k
xdut in out ib vdda 0 buffer
xw_out out 0 cparasitic c=700f

* voltage injection in the closed loop, for the input-stage gm
xloop in feedback out_loop ib_loop vdda 0 buffer_core
vinject feedback out_loop dc 0 ac 1
xw_out_loop out_loop 0 cparasitic c=700f

.control
let gain_min = 1e30
let gain_max = 0
let level = 0.3
save v(in) v(out) v(out_loop) v(feedback)
dc vin 0.3 2.85 0.01
let error = abs(v(out) - v(in))
meas dc error_max max error
let error_mv = error_max*1e3
echo "error_mv = $&error_mv"

* offset on each input pair alone and the step between them
let offset = v(out) - v(in)
meas dc offset_low find offset at=0.5
meas dc offset_high find offset at=2.5
let offset_low_mv = offset_low*1e3
let offset_high_mv = offset_high*1e3
let handover_mv = abs(offset_high - offset_low)*1e3
echo "offset_low_mv = $&offset_low_mv"
echo "offset_high_mv = $&offset_high_mv"
echo "handover_mv = $&handover_mv"

* gain at 1 MHz is gm over the compensation capacitance
while const.level < 2.86
  let present = const.level
  alter vin dc = $&present
  ac lin 1 1meg 1meg
  let gain = mag(v(out_loop)/v(feedback))
  if gain < const.gain_min
    let const.gain_min = gain
  end
  if gain > const.gain_max
    let const.gain_max = gain
  end
  let const.level = const.level + 0.05
end
setplot const
let gm_spread_pct = (gain_max/gain_min - 1)*100
if gain_min < 1
  echo "error: open-loop gain missing"
  let gm_spread_pct = 999
end
echo "gm_spread_pct = $&gm_spread_pct"
.endc
.end
