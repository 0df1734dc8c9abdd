trip points through the test pins against those through the pixel path, whole circuit
.include $ROOT/cells/top/event_generator.spice
xdut clk rst_n gain0 gain1 test frame_start exposure0 exposure1 exposure2 exposure3 exposure4 exposure5
+ tp_pre tp_cur vth_h vth_l ibias vref vrst iph evt_high evt_low vdda vddd 0 event_generator

* logic supply first, then the analog one
vdda vdda 0 pwl(0 0 0.5u 0 2.5u {vdd})
vddd vddd 0 pwl(0 0 0.2u {vdd_logic})

vclk clk_source 0 pulse(0 {vdd_logic} 1u 2n 2n 998n 2u)
rclk clk_source clk 200
vrst rst_source 0 pwl(0 0 7.3u 0 7.302u {vdd_logic})
rrst rst_source rst_n 1k

* frames back to back at the shortest exposure
rframe_start vddd frame_start 1k
rexposure0 0 exposure0 1k
rexposure1 0 exposure1 1k
rexposure2 0 exposure2 1k
rexposure3 0 exposure3 1k
rexposure4 0 exposure4 1k
rexposure5 0 exposure5 1k
rgain0 0 gain0 1k
rgain1 0 gain1 1k

* frames 0 to 11 through the test pins, then the pixel path; frame k reads from 5 + 8k us
vtest test_source 0 pwl(0 0 2u 0 2.002u {vdd_logic} 95.5u {vdd_logic} 95.502u 0)
rtest test_source test 1k

* tp_cur = tp_pre + difference, moved by the search after each decision
* both paths near 1.45 V, just above the handover of the buffer's input pairs
vtp_pre tp_pre_drive 0 pwl(0 0 0.5u 0 2.5u 1.45)
vdifference tp_cur_drive tp_pre_drive dc 0
rtp_cur tp_cur_drive tp_cur 10k
ctp_cur tp_cur 0 2p
rtp_pre tp_pre_drive tp_pre 10k
ctp_pre tp_pre 0 2p

* thresholds start 0.4 V either side of the rest level at typical, and are moved to the run's own
vref_source vref_drive 0 pwl(0 0 0.5u 0 2.5u 1.1)
rvref vref_drive vref 1k
vrst_source vrst_drive 0 pwl(0 0 0.5u 0 2.5u 2.9)
rvrst vrst_drive vrst 1k
vth_h_source vth_h_drive 0 pwl(0 0 0.5u 0 2.5u {vth_high})
rvth_h vth_h_drive vth_h 1k
vth_l_source vth_l_drive 0 pwl(0 0 0.5u 0 2.5u {vth_low})
rvth_l vth_l_drive vth_l 1k
.param vth_high=2.28116 vth_low=1.48116
ibias_source vdda ibias 5u
ribias vdda ibias 10meg

* steady photocurrent of 1 nA per volt of level, altered by the search between frames
vlevel level 0 dc 263
bphoto iph 0 i = 1e-9 * v(level)
xload_high evt_high 0 cparasitic c=20f
xload_low evt_low 0 cparasitic c=20f

.include $ROOT/benches/integration.inc
.save v(xdut.col_a) v(xdut.col_b) v(xdut.store_a) v(xdut.store_b) v(xdut.q_high) v(xdut.q_low)
+ v(xdut.xcore.shifted)

.control
* rest level at D = 0 after a priming frame, at the strobe of frame 1 as the events bench takes it
* the co-simulated sequencer cannot be restarted by reset, so the thresholds are altered within
* the run, while the comparators hold the decision of frame 1
alter vdifference dc = 0
delete all
stop when time ge 15.1u
tran 5n 191.5u
let rest = -99
meas tran rest find v(xdut.xcore.shifted) at=14.995u
if rest lt 0
  echo "Error: no rest level at the strobe of frame 1"
end
let threshold_high = rest + 0.4
let threshold_low = rest - 0.4
alter @vth_h_source[pwl] = [ 0 0 0.5u 0 2.5u $&threshold_high ]
alter @vth_l_source[pwl] = [ 0 0 0.5u 0 2.5u $&threshold_low ]

let steps = 5
let high_lo = 0.030
let high_hi = 0.055
let low_lo = -0.055
let low_hi = -0.030
let high_floor = high_lo
let high_ceiling = high_hi
let low_floor = low_lo
let low_ceiling = low_hi
let difference = (high_lo + high_hi) / 2
alter vdifference dc = $&difference

* test pins: search frame k is frame k + 2, decides at 21 + 8k us, the next difference is set right after
let k = 0
let stop_at = 23.1u
delete all
stop when time ge $&stop_at
resume
while k lt 2 * steps
  let q_high = v(xdut.q_high)
  let q_low = v(xdut.q_low)
  let high = q_high[length(q_high) - 1]
  let low = q_low[length(q_low) - 1]
  if k lt steps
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
  let k = k + 1
  if k lt steps
    let difference = (high_lo + high_hi) / 2
  else
    let difference = (low_lo + low_hi) / 2
  end
  alter vdifference dc = $&difference
  let stop_at = stop_at + 8u
  delete all
  stop when time ge $&stop_at
  resume
end
let test_high = (high_lo + high_hi) / 2
let test_low = (low_lo + low_hi) / 2
let stuck = (test_high - high_floor le high_hi - high_lo) + (high_ceiling - test_high le high_hi - high_lo)
let stuck = stuck + (test_low - low_floor le low_hi - low_lo) + (low_ceiling - test_low le low_hi - low_lo)

* pixel path: frames 12 and 13 prime at the base level, then up frames aim at +(40 + s), down frames at -(40 + s)
let high_lo = test_high - 0.006
let high_hi = test_high + 0.006
let low_lo = test_low - 0.006
let low_hi = test_low + 0.006
let high_floor = high_lo
let high_ceiling = high_hi
let low_floor = low_lo
let low_ceiling = low_hi
let current = 263
let previous_current = 263
let slope = -5e-3
let carry = 0
let no_high = 0
let yes_high = 1
let no_low = 0
let yes_low = -1
let cur_last = 0
let aim = 0
while k lt 4 * steps + 2
  let read = stop_at - 2.1u
  let taken_from = read - 0.9u
  let cur_time = read + 1.003u
  let pre_time = read + 1.999u
  let taken_a = -1
  let taken_b = -1
  let a_cur = -1
  let b_cur = -1
  let a_pre = -1
  let b_pre = -1
  meas tran taken_a max v(xdut.store_a) from=$&taken_from to=$&read
  meas tran taken_b max v(xdut.store_b) from=$&taken_from to=$&read
  meas tran a_cur find v(xdut.col_a) at=$&cur_time
  meas tran b_cur find v(xdut.col_b) at=$&cur_time
  meas tran a_pre find v(xdut.col_a) at=$&pre_time
  meas tran b_pre find v(xdut.col_b) at=$&pre_time
  let bank_a = taken_a gt 1.5
  let bank_b = taken_b gt 1.5
  if a_cur lt 0 or b_cur lt 0 or a_pre lt 0 or b_pre lt 0 or bank_a + bank_b ne 1
    echo "Error: no bank or no line level read in the frame from $&read"
  end
  let cur_now = bank_a * a_cur + bank_b * b_cur
  let pre_now = bank_a * b_pre + bank_b * a_pre
  let measured = cur_now - pre_now
  let q_high = v(xdut.q_high)
  let q_low = v(xdut.q_low)
  let high = q_high[length(q_high) - 1]
  let low = q_low[length(q_low) - 1]
  if k gt 2 * steps + 1
    if aim gt 0
      if high gt 0.6
        let high_hi = aim
        if measured lt yes_high
          let yes_high = measured
        end
      else
        let high_lo = aim
        if measured gt no_high
          let no_high = measured
        end
      end
    else
      if low gt 0.6
        let low_lo = aim
        if measured gt yes_low
          let yes_low = measured
        end
      else
        let low_hi = aim
        if measured lt no_low
          let no_low = measured
        end
      end
    end
  end
  if k gt 2 * steps
    let carry = pre_now - cur_last
    let step = current - previous_current
    if abs(step) gt 2
      let slope = (cur_now - cur_last) / step
    end
  end
  let cur_last = cur_now
  let k = k + 1
* search frame k + 1 is read after this frame's integrate slot; even frames from 14 go up, odd ones down
  if k gt 2 * steps
    let frame_aimed = k
    if frame_aimed - 2 * floor(frame_aimed / 2) lt 0.5
      let aim = (high_lo + high_hi) / 2
    else
      let aim = (low_lo + low_hi) / 2
    end
    let target = cur_now + carry + aim
    let previous_current = current
    let current = previous_current + (target - cur_now) / slope
    alter vlevel dc = $&current
  end
  let stop_at = stop_at + 8u
  if k lt 4 * steps + 2
    delete all
    stop when time ge $&stop_at
  end
  resume
end
let pixel_aim_high = (high_lo + high_hi) / 2
let pixel_aim_low = (low_lo + low_hi) / 2
let stuck = stuck + (pixel_aim_high - high_floor le high_hi - high_lo) + (high_ceiling - pixel_aim_high le high_hi - high_lo)
let stuck = stuck + (pixel_aim_low - low_floor le low_hi - low_lo) + (low_ceiling - pixel_aim_low le low_hi - low_lo)
let pixel_high = (no_high + yes_high) / 2
let pixel_low = (no_low + yes_low) / 2
let error_high = abs(pixel_high - test_high) * 1e3
let error_low = abs(pixel_low - test_low) * 1e3
let worst = max(error_high, error_low)
let test_high_mv = test_high * 1e3
let test_low_mv = test_low * 1e3
let pixel_high_mv = pixel_high * 1e3
let pixel_low_mv = pixel_low * 1e3
echo "rest_v = $&rest"
echo "test_high_mv = $&test_high_mv"
echo "test_low_mv = $&test_low_mv"
echo "pixel_high_mv = $&pixel_high_mv"
echo "pixel_low_mv = $&pixel_low_mv"

* a search that never crossed its trip point ends within one step of its window edge
if stuck gt 0
  echo "Error: a trip search ended at the edge of its window"
else
  echo "difference_mv = $&worst"
end
.endc
.end
