test-pin staircase of the whole circuit for the trip-point reader
* one frame per step of D = tp_cur - tp_pre, from -60 to +60 mV; the table goes to staircase.txt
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
vtest test_source 0 pwl(0 0 2u 0 2.002u {vdd_logic})
rtest test_source test 1k

* tp_cur = tp_pre + D; D moves in the integrate slot before each read
vtp_pre tp_pre_drive 0 pwl(0 0 0.5u 0 2.5u 1.45)
vdifference tp_cur_drive tp_pre_drive pwl(0 -0.0600 27u -0.0600 27.02u -0.0550 35u -0.0550 35.02u 
+ -0.0500 43u -0.0500 43.02u -0.0450 51u -0.0450 51.02u -0.0400 59u -0.0400 59.02u -0.0350 67u 
+ -0.0350 67.02u -0.0300 75u -0.0300 75.02u -0.0250 83u -0.0250 83.02u -0.0200 91u -0.0200 91.02u 
+ -0.0150 99u -0.0150 99.02u -0.0100 107u -0.0100 107.02u -0.0050 115u -0.0050 115.02u 0.0000 123u 
+ 0.0000 123.02u 0.0050 131u 0.0050 131.02u 0.0100 139u 0.0100 139.02u 0.0150 147u 0.0150 147.02u 
+ 0.0200 155u 0.0200 155.02u 0.0250 163u 0.0250 163.02u 0.0300 171u 0.0300 171.02u 0.0350 179u 
+ 0.0350 179.02u 0.0400 187u 0.0400 187.02u 0.0450 195u 0.0450 195.02u 0.0500 203u 0.0500 203.02u 
+ 0.0550 211u 0.0550 211.02u 0.0600)
rtp_cur tp_cur_drive tp_cur 10k
ctp_cur tp_cur 0 2p
rtp_pre tp_pre_drive tp_pre 10k
ctp_pre tp_pre 0 2p

* thresholds 0.4 V either side of the rest level at typical
vref_source vref_drive 0 pwl(0 0 0.5u 0 2.5u 1.1)
rvref vref_drive vref 1k
vrst_source vrst_drive 0 pwl(0 0 0.5u 0 2.5u 2.9)
rvrst vrst_drive vrst 1k
vth_h_source vth_h_drive 0 pwl(0 0 0.5u 0 2.5u 2.28116)
rvth_h vth_h_drive vth_h 1k
vth_l_source vth_l_drive 0 pwl(0 0 0.5u 0 2.5u 1.48116)
rvth_l vth_l_drive vth_l 1k
ibias_source vdda ibias 5u
ribias vdda ibias 10meg
iphoto iph 0 0
xload_high evt_high 0 cparasitic c=20f
xload_low evt_low 0 cparasitic c=20f

.include $ROOT/benches/integration.inc
.save v(evt_high) v(evt_low) v(vddd)

.control
tran 5n 221.2u
let logic = v(vddd)
let half = logic[length(logic) - 1] / 2

* events of step k, registered 4 us after its read slot at 21 + 8k us, from the first strobed frame
let steps = 25
let highs = vector(steps) * 0
let lows = vector(steps) * 0
let k = 0
while k lt steps
  let at = 25u + 8u * k
  let high = -1
  let low = -1
  meas tran high find v(evt_high) at=$&at
  meas tran low find v(evt_low) at=$&at
  if high lt 0 or low lt 0
    echo "error: events of step $&k not sampled"
  end
  let highs[k] = high gt half
  let lows[k] = low gt half
  let k = k + 1
end

* a trip point within one step of either end of the staircase was never crossed
let last = steps - 1
let stuck = highs[0] + highs[1] + (1 - highs[last - 1]) + (1 - highs[last])
let stuck = stuck + (1 - lows[0]) + (1 - lows[1]) + lows[last - 1] + lows[last]
if stuck gt 0
  echo "error: the staircase does not cross both trip points inside its ends"
else
  echo "# difference_mv evt_high evt_low" > staircase.txt
  let k = 0
  while k lt steps
    let difference = -60 + 5 * k
    let h = highs[k]
    let l = lows[k]
    echo "$&difference $&h $&l" >> staircase.txt
    let k = k + 1
  end
  echo "steps = $&steps"
end
.endc
.end
