whole circuit edge gaps, guard and power-up through the test pins
.include $ROOT/cells/top/event_generator.spice
xdut clk rst_n gain0 gain1 test frame_start exposure0 exposure1 exposure2 exposure3 exposure4 exposure5
+ tp_pre tp_cur vth_h vth_l ibias vref vrst iph evt_high evt_low vdda vddd 0 event_generator

* logic supply first, then the analog one
vdda vdda 0 pwl(0 0 0.5u 0 2.5u {vdd})
vddd vddd 0 pwl(0 0 0.2u {vdd_logic})

* clock, reset held over two periods, test mode throughout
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

* equal test pins, so every decision sees D = 0
vtp tp_source 0 pwl(0 0 0.5u 0 2.5u 2.0)
rtp_cur tp_source tp_cur 10k
ctp_cur tp_cur 0 2p
rtp_pre tp_source tp_pre 10k
ctp_pre tp_pre 0 2p

* references; thresholds at the typical rest level plus and minus 0.4 V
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
iphoto iph 0 0
xload_high evt_high 0 cparasitic c=20f
xload_low evt_low 0 cparasitic c=20f

.include $ROOT/benches/integration.inc
.save v(xdut.phi1) v(xdut.phi2) v(xdut.en_tcur) v(xdut.en_tpre) v(xdut.strobe) v(xdut.store_b) v(xdut.comp)
+ v(xdut.sel) v(xdut.reset) v(evt_high) v(evt_low) v(vdda) v(vddd)

.control
tran 5n 30u
let analog = v(vdda)
let half = analog[length(analog) - 1] / 2
let logic = v(vddd)
let logic_half = logic[length(logic) - 1] / 2

* rising edge at 23 us ends the read slot of frame 2, the first one strobed after release
meas tran strobe_rise when v(xdut.strobe)=half rise=1 td=22.5u
meas tran phi2_open when v(xdut.phi2)=half fall=1 td=22.5u
meas tran pre_open when v(xdut.en_tpre)=half fall=1 td=22.5u
meas tran cur_close when v(xdut.en_tcur)=half rise=1 td=22.5u
meas tran phi1_close when v(xdut.phi1)=half rise=1 td=22.5u
* falling edge at 22 us, in the read slot, the only one in which the amplifier phases move
meas tran phi1_open when v(xdut.phi1)=half fall=1 td=21.5u
meas tran phi2_close when v(xdut.phi2)=half rise=1 td=21.5u
meas tran cur_open when v(xdut.en_tcur)=half fall=1 td=21.5u
meas tran pre_close when v(xdut.en_tpre)=half rise=1 td=21.5u
* frame 2 is taken on bank b, whose store opens 40 ns after the rising edge at 21 us
meas tran store_open when v(xdut.store_b)=half fall=1 td=20.5u
meas tran comp_open when v(xdut.comp)=half fall=1 td=20.5u
* the photodiode reset closes 40 ns after the falling edge at 22 us, once the frame is taken
meas tran reset_close when v(xdut.reset)=half rise=1 td=21.5u
* falling edge at 24 us
meas tran sel_open when v(xdut.sel)=half fall=1 td=23.5u
meas tran high_peak max v(evt_high) from=4.6u to=30u
meas tran low_peak max v(evt_low) from=4.6u to=30u

let guard = (min(min(phi2_open, pre_open), min(cur_close, phi1_close)) - strobe_rise) * 1e9
let gap_phases_rising = (phi1_close - phi2_open) * 1e9
let gap_phases_falling = (phi2_close - phi1_open) * 1e9
let gap_mux_after_phi1 = (cur_open - phi1_open) * 1e9
let gap_mux_break_rising = (cur_close - pre_open) * 1e9
let gap_mux_break_falling = (pre_close - cur_open) * 1e9
let gap_store_comp = (comp_open - store_open) * 1e9
let gap_comp_sel = (sel_open - comp_open) * 1e9
let gap_comp_reset = (reset_close - comp_open) * 1e9
let gap_store_phi1 = (phi1_open - store_open) * 1e9
let gaps = vector(9)
let gaps[0] = gap_phases_rising
let gaps[1] = gap_phases_falling
let gaps[2] = gap_mux_after_phi1
let gaps[3] = gap_mux_break_rising
let gaps[4] = gap_mux_break_falling
let gaps[5] = gap_store_comp
let gaps[6] = gap_comp_sel
let gaps[7] = gap_comp_reset
let gaps[8] = gap_store_phi1
let shortest = vecmin(gaps)
let false_events = (high_peak gt logic_half) + (low_peak gt logic_half)
echo "guard_ns = $&guard"
echo "min_gap_ns = $&shortest"
echo "gap_phases_rising_ns = $&gap_phases_rising"
echo "gap_phases_falling_ns = $&gap_phases_falling"
echo "gap_mux_after_phi1_ns = $&gap_mux_after_phi1"
echo "gap_mux_break_rising_ns = $&gap_mux_break_rising"
echo "gap_mux_break_falling_ns = $&gap_mux_break_falling"
echo "gap_store_comp_ns = $&gap_store_comp"
echo "gap_comp_sel_ns = $&gap_comp_sel"
echo "gap_comp_reset_ns = $&gap_comp_reset"
echo "gap_store_phi1_ns = $&gap_store_phi1"
echo "false_events = $&false_events"
.endc
.end
