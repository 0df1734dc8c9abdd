level shifter delay and swing
xdrive in src vddd 0 sg13g2_buf_1
xdut in out out_n vdda vddd 0 level_up
* switch gates of a transmission gate
xlp 0 out_n 0 vdda sg13_hv_pmos w=2u l=0.4u
xln 0 out 0 0 sg13_hv_nmos w=2u l=0.45u
xwire out 0 cparasitic c=10f
xwire_n out_n 0 cparasitic c=10f
vdda vdda 0 {vdd}
vddd vddd 0 {vdd_logic}
vsrc src 0 pulse(0 {vdd_logic} 100n 2n 2n 498n 1u)

.control
tran 0.1n 2.2u
let logic = v(vddd)
let analog = v(vdda)
let half_in = logic[1]/2
let half_out = analog[1]/2
meas tran in_rise when v(in)=half_in rise=2
meas tran in_fall when v(in)=half_in fall=2
meas tran out_rise when v(out)=half_out rise=2
meas tran out_fall when v(out)=half_out fall=2
meas tran outn_rise when v(out_n)=half_out rise=2
meas tran outn_fall when v(out_n)=half_out fall=2
meas tran high_level find v(out) at=1.5u
meas tran low_level find v(out) at=1.95u
let rise_ns = (out_rise - in_rise)*1e9
let fall_ns = (out_fall - in_fall)*1e9
let rise_n_ns = (outn_fall - in_rise)*1e9
let fall_n_ns = (outn_rise - in_fall)*1e9
let worst = max(max(rise_ns, fall_ns), max(rise_n_ns, fall_n_ns))
let swing_loss = max(analog[1] - high_level, low_level)*1e3
echo "delay_ns = $&worst"
echo "swing_loss_mv = $&swing_loss"
.endc
.end
