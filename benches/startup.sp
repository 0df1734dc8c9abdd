power-up, reset inside a store and supply steps of the whole circuit, pixel path, still scene
.include $ROOT/cells/top/event_generator.spice
xdut clk rst_n gain0 gain1 test frame_start exposure0 exposure1 exposure2 exposure3 exposure4 exposure5
+ tp_pre tp_cur vth_h vth_l ibias vref vrst iph evt_high evt_low vdda vddd 0 event_generator

* analog supply through 1 ohm, 50 mV down in frame 8 and back in frame 9, 50 ns edges
.param sag_at=66.5u recover_at=74.5u
vdda_source vdda_drive 0 pwl(0 0 0.5u 0 2.5u {vdd} {sag_at} {vdd} {sag_at+50n} {vdd-0.05}
+ {recover_at} {vdd-0.05} {recover_at+50n} {vdd})
rvdda vdda_drive vdda 1
vddd vddd 0 pwl(0 0 0.2u {vdd_logic})

* rst_n released 0.3 us into a slot, asserted again while bank a takes frame 5, released 0.3 us
* into a slot; frames read from 5 + 8k us, frames 0 and 5 fall inside the reset
vclk clk_source 0 pulse(0 {vdd_logic} 1u 2n 2n 998n 2u)
rclk clk_source clk 200
vrst rst_source 0 pwl(0 0 7.3u 0 7.302u {vdd_logic} 44.5u {vdd_logic} 44.502u 0 47.3u 0 47.302u {vdd_logic})
rrst rst_source rst_n 1k

* frames back to back at the shortest exposure, gain ten, pixel path
rframe_start vddd frame_start 1k
rexposure0 0 exposure0 1k
rexposure1 0 exposure1 1k
rexposure2 0 exposure2 1k
rexposure3 0 exposure3 1k
rexposure4 0 exposure4 1k
rexposure5 0 exposure5 1k
rgain0 0 gain0 1k
rgain1 0 gain1 1k
rtest 0 test 1k
vtp tp_source 0 pwl(0 0 0.5u 0 2.5u 2.0)
rtp_cur tp_source tp_cur 10k
ctp_cur tp_cur 0 2p
rtp_pre tp_source tp_pre 10k
ctp_pre tp_pre 0 2p

* references from their own quiet sources; thresholds at the typical rest level plus and minus 0.4 V
vref_source vref_drive 0 pwl(0 0 0.5u 0 2.5u 1.1)
rvref vref_drive vref 1k
vrst_source vrst_drive 0 pwl(0 0 0.5u 0 2.5u 2.9)
rvrst vrst_drive vrst 1k
vth_h_source vth_h_drive 0 pwl(0 0 0.5u 0 2.5u 2.28)
rvth_h vth_h_drive vth_h 1k
vth_l_source vth_l_drive 0 pwl(0 0 0.5u 0 2.5u 1.48)
rvth_l vth_l_drive vth_l 1k
ibias_source vdda ibias 5u
ribias vdda ibias 10meg

* a lit still scene: a steady mid-range photocurrent from power-up on
iphoto iph 0 130n
xload_high evt_high 0 cparasitic c=20f
xload_low evt_low 0 cparasitic c=20f

.include $ROOT/benches/integration.inc
.save v(evt_high) v(evt_low) v(vddd) v(vdda) v(xdut.col_a) v(xdut.col_b)
+ v(xdut.store_a) v(xdut.store_b) v(xdut.comp) v(xdut.reset_n)

.control
tran 5n 82.2u
let logic = v(vddd)
let logic_half = logic[length(logic) - 1] / 2
let analog = v(vdda)
let analog_half = analog[length(analog) - 1] / 2
let fail = 0

* events of frame k are registered from 3 to 5 us after its read slot starts at 5 + 8k us; the
* bank whose store pulsed in the 0.9 us before the read took the frame, and its line is the current one
let frames = 10
let events = vector(frames) * 0
let differences = vector(frames) * 0
let k = 1
while k lt frames
  let read = 5u + 8u * k
  let window_start = read + 2.5u
  let window_end = read + 4.9u
  let taken_from = read - 0.9u
  let cur_at = read + 1.003u
  let pre_at = read + 1.999u
  let high = -1
  let low = -1
  let taken_a = -1
  let taken_b = -1
  let a_cur = -1
  let b_cur = -1
  let a_pre = -1
  let b_pre = -1
  meas tran high max v(evt_high) from=$&window_start to=$&window_end
  meas tran low max v(evt_low) from=$&window_start to=$&window_end
  meas tran taken_a max v(xdut.store_a) from=$&taken_from to=$&read
  meas tran taken_b max v(xdut.store_b) from=$&taken_from to=$&read
  meas tran a_cur find v(xdut.col_a) at=$&cur_at
  meas tran b_cur find v(xdut.col_b) at=$&cur_at
  meas tran a_pre find v(xdut.col_a) at=$&pre_at
  meas tran b_pre find v(xdut.col_b) at=$&pre_at
  let bank_a = taken_a gt analog_half
  let bank_b = taken_b gt analog_half
  if high lt 0 or low lt 0 or a_cur lt 0 or b_cur lt 0 or a_pre lt 0 or b_pre lt 0 or bank_a + bank_b ne 1
    echo "Error: frame $&k not measured"
    let fail = 1
  end
  let count = (high gt logic_half) + (low gt logic_half)
  let difference = bank_a * (a_cur - b_pre) + bank_b * (b_cur - a_pre)
  let events[k] = count
  let differences[k] = difference
  echo "frame $&k $&difference $&count"
  let k = k + 1
end

* after power-up (frames 1 to 4) and after the reset (frames 6 and 7); frames 8 and 9 see the steps
let false_events = events[1] + events[2] + events[3] + events[4] + events[6] + events[7]
let supply_events = events[8] + events[9]

* D moved by the sag and by the recovery, against the still frame before them
let sag_shift = differences[8] - differences[7]
let recover_shift = differences[9] - differences[7]
let worst_shift = max(abs(sag_shift), abs(recover_shift))
let shift_per_100mv = 2 * worst_shift * 1e3

* rst_n falls at 44.5 us while bank a takes frame 5: its store and compensation must open before the
* photodiode reset closes (reset_n falls at its pMOS gate)
let store_open = -1
let comp_open = -1
let reset_close = -1
meas tran store_open when v(xdut.store_a)=analog_half fall=1 td=44.4u
meas tran comp_open when v(xdut.comp)=analog_half fall=1 td=44.4u
meas tran reset_close when v(xdut.reset_n)=analog_half fall=1 td=44.4u
if store_open lt 0 or comp_open lt 0 or reset_close lt 0
  echo "Error: switch edges of the reset case not found"
  let fail = 1
end
let reset_order = (reset_close - max(store_open, comp_open)) * 1e9

if fail eq 0
  echo "false_events = $&false_events"
  echo "supply_events = $&supply_events"
  echo "shift_per_100mv_mv = $&shift_per_100mv"
  echo "reset_order_ns = $&reset_order"
end
.endc
.end
