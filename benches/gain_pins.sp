closed-loop gain at the three settings, set through the gain pins of the whole circuit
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
vtest test_source 0 pwl(0 0 2u 0 2.002u {vdd_logic})
rtest test_source test 1k

* frames 2 and 3 at ten (00), 4 and 5 at five (01), 6 and 7 at two (10); pins move in the integrate slot.
* The first two frames let the filtered bias gates settle after power-up.
vgain0 gain0_source 0 pwl(0 0 36u 0 36.002u {vdd_logic} 52u {vdd_logic} 52.002u 0)
rgain0 gain0_source gain0 1k
vgain1 gain1_source 0 pwl(0 0 52u 0 52.002u {vdd_logic})
rgain1 gain1_source gain1 1k

* tp_cur = tp_pre + D, D = +30 mV in even frames and -30 mV in odd ones
vtp_pre tp_pre_drive 0 pwl(0 0 0.5u 0 2.5u 1.9)
vdifference tp_cur_drive tp_pre_drive pwl(0 0.03 28u 0.03 28.02u -0.03 36u -0.03 36.02u 0.03
+ 44u 0.03 44.02u -0.03 52u -0.03 52.02u 0.03 60u 0.03 60.02u -0.03)
rtp_cur tp_cur_drive tp_cur 10k
ctp_cur tp_cur 0 2p
rtp_pre tp_pre_drive tp_pre 10k
ctp_pre tp_pre 0 2p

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
.save v(xdut.xcore.amplifier_out)

.control
tran 5n 69.2u
* amplifier output just before the strobe that ends each read slot
meas tran ten_up find v(xdut.xcore.amplifier_out) at=22.995u
meas tran ten_down find v(xdut.xcore.amplifier_out) at=30.995u
meas tran five_up find v(xdut.xcore.amplifier_out) at=38.995u
meas tran five_down find v(xdut.xcore.amplifier_out) at=46.995u
meas tran two_up find v(xdut.xcore.amplifier_out) at=54.995u
meas tran two_down find v(xdut.xcore.amplifier_out) at=62.995u
let ten = (ten_up - ten_down) / 0.06
let five = (five_up - five_down) / 0.06
let two = (two_up - two_down) / 0.06
let ten_error = abs(ten / 10 - 1) * 100
let five_error = abs(five / 5 - 1) * 100
let two_error = abs(two / 2 - 1) * 100
echo "gain_ten = $&ten"
echo "gain_five = $&five"
echo "gain_two = $&two"
echo "ten_error_pct = $&ten_error"
echo "five_error_pct = $&five_error"
echo "two_error_pct = $&two_error"
.endc
.end
