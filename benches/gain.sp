closed-loop gain of the switched-capacitor amplifier
.include $ROOT/cells/top/amplifier.spice

.option method=gear reltol=1e-4

vdda vdda 0 {vdd}
vddd vddd 0 {vdd_logic}
vdda_amplifier vdda_amplifier 0 {vdd}
vdda_follower vdda_follower 0 {vdd}
vdda_comparators vdda_comparators 0 {vdd}
iib_amplifier vdda ib_amplifier 2u
rib_amplifier vdda ib_amplifier 10meg
iib_follower vdda ib_follower 2u
rib_follower vdda ib_follower 10meg

* column levels through 1 kohm, col_cur at 1.5 V in phi1 and col_pre = col_cur - D in phi2
* one period each: D = 0 at ten, then -30 mV and +30 mV at ten, five and two
vin in_src 0 pwl(0 1.5 1010n 1.5 1012n 1.5 2030n 1.5 2032n 1.5
+ 3010n 1.5 3012n 1.53 4030n 1.53 4032n 1.5 5010n 1.5 5012n 1.47 6030n 1.47 6032n 1.5
+ 7010n 1.5 7012n 1.53 8030n 1.53 8032n 1.5 9010n 1.5 9012n 1.47 10030n 1.47 10032n 1.5
+ 11010n 1.5 11012n 1.53 12030n 1.53 12032n 1.5 13010n 1.5 13012n 1.47 14030n 1.47 14032n 1.5)
rin in_src in 1k
vref vref_src 0 1.1
rref vref_src vref 1k

* phases through 2 kohm, phi1 on in the first microsecond of each period and phi2 on in the second
vphi1 phi1_src 0 pulse({vdd} 0 1000n 2n 2n 1038n 2u)
rphi1 phi1_src phi1 2k
vphi2 phi2_src 0 pulse(0 {vdd} 1010n 2n 2n 1018n 2u)
rphi2 phi2_src phi2 2k
vphi2_n phi2_n_src 0 pulse({vdd} 0 1010n 2n 2n 1018n 2u)
rphi2_n phi2_n_src phi2_n 2k

* gain controls, group 2 from the fourth period and group 3 from the sixth
vg2_out g2_out_src 0 pulse(0 {vdd} 7010n 2n 2n 1018n 2u)
rg2_out g2_out_src g2_out 2k
vg2_out_n g2_out_n_src 0 pulse({vdd} 0 7010n 2n 2n 1018n 2u)
rg2_out_n g2_out_n_src g2_out_n 2k
vg2_ref g2_ref_src 0 pulse({vdd} 0 7000n 2n 2n 1038n 2u)
rg2_ref g2_ref_src g2_ref 2k
vg2_ref_n g2_ref_n_src 0 pulse(0 {vdd} 7000n 2n 2n 1038n 2u)
rg2_ref_n g2_ref_n_src g2_ref_n 2k
vg3_out g3_out_src 0 pulse(0 {vdd} 11010n 2n 2n 1018n 2u)
rg3_out g3_out_src g3_out 2k
vg3_out_n g3_out_n_src 0 pulse({vdd} 0 11010n 2n 2n 1018n 2u)
rg3_out_n g3_out_n_src g3_out_n 2k
vg3_ref g3_ref_src 0 pulse({vdd} 0 11000n 2n 2n 1038n 2u)
rg3_ref g3_ref_src g3_ref 2k
vg3_ref_n g3_ref_n_src 0 pulse(0 {vdd} 11000n 2n 2n 1038n 2u)
rg3_ref_n g3_ref_n_src g3_ref_n 2k

xamplifier in out vref phi1 phi2 phi2_n g2_out g2_out_n g2_ref g2_ref_n g3_out g3_out_n g3_ref g3_ref_n ib_amplifier vdda_amplifier 0 amplifier

* shift follower and both comparators as the load
xfollow out shifted ib_follower vdda_follower 0 shift_follower
vth_high high_src 0 2.28
rth_high high_src high 1k
vth_low low_src 0 1.48
rth_low low_src low 1k
vstrobe strobe_src 0 pulse(0 {vdd} 2000n 2n 2n 998n 2u)
rstrobe strobe_src strobe 2k
vstrobe_n strobe_n_src 0 pulse({vdd} 0 2000n 2n 2n 998n 2u)
rstrobe_n strobe_n_src strobe_n 2k
vrst rst_src 0 {vdd_logic}
rrst rst_src rst_n 2k
xhigh shifted high strobe strobe_n rst_n q_high vdda_comparators vddd 0 comparator
xlow low shifted strobe strobe_n rst_n q_low vdda_comparators vddd 0 comparator

.control
save v(out) i(vdda_amplifier) i(vdda_follower) i(vdda_comparators) i(vddd)
tran 10n 14u

* output at the end of phi2 in each period
let sample = vector(7)
let k = 0
while k < 7
  let at_time = (k + 1)*2u - 10n
  let found = -1
  meas tran found find v(out) at=$&at_time
  let sample[k] = found
  let k = k + 1
end

let rest_v = sample[0]
let gain_ten = (sample[2] - sample[1])/60m
let gain_five = (sample[4] - sample[3])/60m
let gain_two = (sample[6] - sample[5])/60m
let error_pct = abs(gain_ten/10 - 1)*100
if vecmin(sample) < 0
  echo "error: an output sample is missing"
  let error_pct = 100
end

* settling of the +30 mV period at ten to 1 mV at the output (0.1 mV at the column)
let settle_error = abs(v(out) - sample[2])
let settle_at = 6u
meas tran settle_at when settle_error=1m cross=last from=5012n to=5990n
let settle_ns = settle_at*1e9 - 5012
echo "settle_ns = $&settle_ns"

* supply currents averaged over one period, bias inputs not included
let amplifier_avg = 1
let follower_avg = 1
let comparators_avg = 1
let logic_avg = 1
meas tran amplifier_avg avg i(vdda_amplifier) from=4u to=6u
meas tran follower_avg avg i(vdda_follower) from=4u to=6u
meas tran comparators_avg avg i(vdda_comparators) from=4u to=6u
meas tran logic_avg avg i(vddd) from=4u to=6u
let amplifier_ua = -amplifier_avg*1e6
let follower_ua = -follower_avg*1e6
let comparators_ua = -comparators_avg*1e6
let logic_ua = -logic_avg*1e6
echo "amplifier_ua = $&amplifier_ua"
echo "follower_ua = $&follower_ua"
echo "comparators_ua = $&comparators_ua"
echo "comparators_logic_ua = $&logic_ua"
echo "rest_v = $&rest_v"
echo "gain_ten = $&gain_ten"
echo "gain_five = $&gain_five"
echo "gain_two = $&gain_two"
echo "error_pct = $&error_pct"
.endc
.end
