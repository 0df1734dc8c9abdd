shifted level of the amplifier and follower at the strobe, for the model's gain and rest level
.include $ROOT/cells/top/amplifier.spice

.option method=gear reltol=1e-4

* logic supply first, then the analog one, as in the core runs
vdda vdda 0 pwl(0 0 0.5u 0 2.5u {vdd})
vddd vddd 0 pwl(0 0 0.2u {vdd_logic})
xbias ibias ib_column ib_buffer ib_amplifier ib_shift vdda 0 bias
ibias_source vdda ibias 5u
ribias vdda ibias 10meg
xcolumn_load ib_column 0 cparasitic c=10f
rcolumn_load ib_column 0 100k
xbuffer_load ib_buffer 0 cparasitic c=10f
rbuffer_load ib_buffer 0 100k

* col_cur at 1.5 V in phi1 and col_pre = col_cur - D in phi2, through 1 kohm like the buffer output;
* four periods at D = 0 settle the bias filters, then the rest level at ten is read (period 0), then
* D = -30 and +30 mV at ten (periods 1 and 2), five (3 and 4) and two (5 and 6)
vin in_src 0 pwl(0 0 0.5u 0 2.5u 1.5
+ 14.05u 1.5 14.052u 1.53 15.03u 1.53 15.032u 1.5 16.05u 1.5 16.052u 1.47 17.03u 1.47 17.032u 1.5
+ 18.05u 1.5 18.052u 1.53 19.03u 1.53 19.032u 1.5 20.05u 1.5 20.052u 1.47 21.03u 1.47 21.032u 1.5
+ 22.05u 1.5 22.052u 1.53 23.03u 1.53 23.032u 1.5 24.05u 1.5 24.052u 1.47 25.03u 1.47 25.032u 1.5)
rin in_src in 1k
vref vref_src 0 pwl(0 0 0.5u 0 2.5u 1.1)
rref vref_src vref 1k

* logic-level controls, 2 ns edges through 500 ohm, timed as in the core runs
vphi1 l_phi1s 0 pulse(0 {vdd_logic} 5.08u 2n 2n 918n 2u)
vphi2 l_phi2s 0 pulse(0 {vdd_logic} 4.04u 2n 2n 998n 2u)
vstrobe l_strobes 0 pulse(0 {vdd_logic} 5u 2n 2n 998n 2u)
rphi1 l_phi1s l_phi1 500
rphi2 l_phi2s l_phi2 500
rstrobe l_strobes l_strobe 500
* group 2 joins from period 3 and group 3 from period 5, reset to vref in phi1 only from then on
vg2_out l_g2_outs 0 pulse(0 {vdd_logic} 18.04u 2n 2n 998n 2u)
vg3_out l_g3_outs 0 pulse(0 {vdd_logic} 22.04u 2n 2n 998n 2u)
vg2_ref l_g2_refs 0 pwl(0 {vdd_logic} 18u {vdd_logic} 18.002u 0 19.08u 0 19.082u {vdd_logic} 20u {vdd_logic}
+ 20.002u 0 21.08u 0 21.082u {vdd_logic} 22u {vdd_logic} 22.002u 0 23.08u 0 23.082u {vdd_logic} 24u {vdd_logic}
+ 24.002u 0 25.08u 0 25.082u {vdd_logic})
vg3_ref l_g3_refs 0 pwl(0 {vdd_logic} 22u {vdd_logic} 22.002u 0 23.08u 0 23.082u {vdd_logic} 24u {vdd_logic}
+ 24.002u 0 25.08u 0 25.082u {vdd_logic})
rg2_out l_g2_outs l_g2_out 500
rg3_out l_g3_outs l_g3_out 500
rg2_ref l_g2_refs l_g2_ref 500
rg3_ref l_g3_refs l_g3_ref 500
xup_phi1 l_phi1 phi1 phi1_n vdda vddd 0 level_up
xup_phi2 l_phi2 phi2 phi2_n vdda vddd 0 level_up
xup_strobe l_strobe strobe strobe_n vdda vddd 0 level_up
xup_g2_out l_g2_out g2_out g2_out_n vdda vddd 0 level_up
xup_g2_ref l_g2_ref g2_ref g2_ref_n vdda vddd 0 level_up
xup_g3_out l_g3_out g3_out g3_out_n vdda vddd 0 level_up
xup_g3_ref l_g3_ref g3_ref g3_ref_n vdda vddd 0 level_up

xamplifier in amplifier_out vref phi1 phi2 phi2_n g2_out g2_out_n g2_ref g2_ref_n g3_out g3_out_n g3_ref g3_ref_n
+ ib_amplifier vdda 0 amplifier
xshift amplifier_out shifted ib_shift vdda 0 shift_follower
xw_shifted shifted 0 cparasitic c=30f

* both comparators deciding at every strobe, thresholds 0.4 V either side of a 1.88 V rest
vth_high high_src 0 pwl(0 0 0.5u 0 2.5u 2.28)
rth_high high_src vth_h 1k
vth_low low_src 0 pwl(0 0 0.5u 0 2.5u 1.48)
rth_low low_src vth_l 1k
vrst rst_src 0 pwl(0 0 4.5u 0 4.502u {vdd_logic})
rrst rst_src rst_n 500
xcompare_high shifted vth_h strobe strobe_n rst_n q_high vdda vddd 0 comparator
xcompare_low vth_l shifted strobe strobe_n rst_n q_low vdda vddd 0 comparator

.control
save v(shifted) v(amplifier_out)
tran 10n 25.01u

* both levels 5 ns before each strobe, when the comparators' sampling switches still track
let k = 0
while k < 7
  let at_time = 13u + k*2u - 5n
  let shifted_at = -1
  let amplifier_at = -1
  meas tran shifted_at find v(shifted) at=$&at_time
  meas tran amplifier_at find v(amplifier_out) at=$&at_time
  echo "level $&k $&shifted_at $&amplifier_at"
  let k = k + 1
end
.endc
.end
