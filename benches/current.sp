whole circuit analog supply current over a read period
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
rtest 0 test 1k
vtp tp_source 0 pwl(0 0 0.5u 0 2.5u 2.0)
rtp_cur tp_source tp_cur 10k
ctp_cur tp_cur 0 2p
rtp_pre tp_source tp_pre 10k
ctp_pre tp_pre 0 2p
vref_source vref_drive 0 pwl(0 0 0.5u 0 2.5u 1.1)
rvref vref_drive vref 1k
vrst_source vrst_drive 0 pwl(0 0 0.5u 0 2.5u 2.9)
rvrst vrst_drive vrst 1k
vth_h_source vth_h_drive 0 pwl(0 0 0.5u 0 2.5u 2.28)
rvth_h vth_h_drive vth_h 1k
vth_l_source vth_l_drive 0 pwl(0 0 0.5u 0 2.5u 1.48)
rvth_l vth_l_drive vth_l 1k

* the reference current is drawn from vdda, so it is part of the supply current
ibias_source vdda ibias 5u
ribias vdda ibias 10meg

* a mid-range scene under steady light
iphoto iph 0 130n
xload_high evt_high 0 cparasitic c=20f
xload_low evt_low 0 cparasitic c=20f

.include $ROOT/benches/integration.inc
.save i(vdda) i(vddd)

.control
tran 5n 23.2u
* read slot of frame 2, the first one strobed, row selected
meas tran analog_avg avg i(vdda) from=21u to=23u
meas tran logic_avg avg i(vddd) from=21u to=23u
let analog = -analog_avg * 1e6
let logic = -logic_avg * 1e6
echo "analog_ua = $&analog"
echo "logic_ua = $&logic"
.endc
.end
