delay cell taps
xdut clk tap1 tap2 vddd 0 delay
* sequencer clock inputs as the load of each tap
xload1 l1 tap1 vddd 0 sg13g2_inv_1
xload2 l2 tap2 vddd 0 sg13g2_inv_1
vddd vddd 0 {vdd_logic}
vclk src 0 pulse(0 {vdd_logic} 100n 2n 2n 998n 2u)
rclk src clk 50

.control
tran 0.2n 3.5u
let supply = v(vddd)
let half = supply[1]/2
meas tran clk_rise when v(clk)=half rise=2
meas tran tap1_rise when v(tap1)=half rise=2
meas tran tap2_rise when v(tap2)=half rise=2
meas tran clk_fall when v(clk)=half fall=2
meas tran tap1_fall when v(tap1)=half fall=2
meas tran tap2_fall when v(tap2)=half fall=2
let step1_rise = (tap1_rise - clk_rise)*1e9
let step2_rise = (tap2_rise - tap1_rise)*1e9
let step1_fall = (tap1_fall - clk_fall)*1e9
let step2_fall = (tap2_fall - tap1_fall)*1e9
let shortest = min(min(step1_rise, step2_rise), min(step1_fall, step2_fall))
echo "step1_ns = $&step1_rise"
echo "step2_ns = $&step2_rise"
echo "step1_fall_ns = $&step1_fall"
echo "step2_fall_ns = $&step2_fall"
echo "shortest_ns = $&shortest"
.endc
.end
