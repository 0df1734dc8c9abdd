shifted level of the amplifier and follower at the strobe, for the model's gain and rest level
.include $ROOT/cells/top/amplifier.spice

.option method=gear reltol=1e-4

vdda vdda 0 {vdd}
vddd vddd 0 {vdd_logic}
xbias ibias ib_column ib_buffer ib_amplifier ib_shift vdda 0 bias
ibias_source vdda ibias 5u
ribias vdda ibias 10meg
xcolumn_load ib_column 0 cparasitic c=10f
rcolumn_load ib_column 0 100k
xbuffer_load ib_buffer 0 cparasitic c=10f
rbuffer_load ib_buffer 0 100k

* col_cur at 1.5 V in phi1 and col_pre = col_cur - D in phi2, through 1 kohm like the buffer output;
* D = 0 at ten in period 0, then -30 and +30 mV at ten (periods 1 and 2), five (3, 4) and two (5, 6)
vin in_src 0 pwl(0 1.5
+ 3010n 1.5 3012n 1.53 4030n 1.53 4032n 1.5 5010n 1.5 5012n 1.47 6030n 1.47 6032n 1.5
+ 7010n 1.5 7012n 1.53 8030n 1.53 8032n 1.5 9010n 1.5 9012n 1.47 10030n 1.47 10032n 1.5
+ 11010n 1.5 11012n 1.53 12030n 1.53 12032n 1.5 13010n 1.5 13012n 1.47 14030n 1.47 14032n 1.5)
rin in_src in 1k
vref vref_src 0 1.1
rref vref_src vref 1k

* phases through 2 kohm, phi1 closed in the first microsecond of each period and phi2 in the second
vphi1 phi1_src 0 pulse({vdd} 0 1000n 2n 2n 1038n 2u)
rphi1 phi1_src phi1 2k
vphi2 phi2_src 0 pulse(0 {vdd} 1010n 2n 2n 1018n 2u)
rphi2 phi2_src phi2 2k
vphi2_n phi2_n_src 0 pulse({vdd} 0 1010n 2n 2n 1018n 2u)
rphi2_n phi2_n_src phi2_n 2k

* group 2 joins from period 3 and group 3 from period 5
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

xamplifier in amplifier_out vref phi1 phi2 phi2_n g2_out g2_out_n g2_ref g2_ref_n g3_out g3_out_n g3_ref g3_ref_n
+ ib_amplifier vdda 0 amplifier
xshift amplifier_out shifted ib_shift vdda 0 shift_follower
xw_shifted shifted 0 cparasitic c=30f

* both comparators deciding at the end of every period, thresholds 0.4 V either side of a 2.06 V rest
vth_high high_src 0 2.46
rth_high high_src vth_h 1k
vth_low low_src 0 1.66
rth_low low_src vth_l 1k
vstrobe strobe_src 0 pulse(0 {vdd} 2000n 2n 2n 998n 2u)
rstrobe strobe_src strobe 2k
vstrobe_n strobe_n_src 0 pulse({vdd} 0 2000n 2n 2n 998n 2u)
rstrobe_n strobe_n_src strobe_n 2k
vrst rst_src 0 {vdd_logic}
rrst rst_src rst_n 2k
xcompare_high shifted vth_h strobe strobe_n rst_n q_high vdda vddd 0 comparator
xcompare_low vth_l shifted strobe strobe_n rst_n q_low vdda vddd 0 comparator

.control
save v(shifted) v(amplifier_out)
tran 10n 14.01u

* both levels 5 ns before each strobe, when the comparators' sampling switches still track
let k = 0
while k < 7
  let at_time = (k + 1)*2u - 5n
  let shifted_at = -1
  let amplifier_at = -1
  meas tran shifted_at find v(shifted) at=$&at_time
  meas tran amplifier_at find v(amplifier_out) at=$&at_time
  echo "level $&k $&shifted_at $&amplifier_at"
  let k = k + 1
end
.endc
.end
