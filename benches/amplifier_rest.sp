rest level of the switched-capacitor amplifier at gain ten
.include $ROOT/cells/top/amplifier.spice
.include $ROOT/cells/shift_follower.spice
.include $ROOT/cells/comparator.spice

.option method=gear reltol=1e-4

vdda vdda 0 {vdd}
iib_amplifier vdda ib_amplifier 2u
rib_amplifier vdda ib_amplifier 10meg
iib_follower vdda ib_follower 2u
rib_follower vdda ib_follower 10meg

* column level held at 1.5 V, so D = 0
vin in_src 0 1.5
rin in_src in 1k
vref vref_src 0 1.1
rref vref_src vref 1k

* phi1 closed for the first microsecond of each period, phi2 closed in the second
vphi1 phi1_src 0 pulse({vdd} 0 1000n 2n 2n 1038n 2u)
rphi1 phi1_src phi1 2k
vphi1_n phi1_n_src 0 pulse(0 {vdd} 1000n 2n 2n 1038n 2u)
rphi1_n phi1_n_src phi1_n 2k
vphi2 phi2_src 0 pulse(0 {vdd} 1010n 2n 2n 1018n 2u)
rphi2 phi2_src phi2 2k
vphi2_n phi2_n_src 0 pulse({vdd} 0 1010n 2n 2n 1018n 2u)
rphi2_n phi2_n_src phi2_n 2k

* groups 2 and 3 held at vref
vgroup_off group_off_src 0 0
vgroup_on group_on_src 0 {vdd}
rg2_out group_off_src g2_out 2k
rg2_out_n group_on_src g2_out_n 2k
rg2_ref group_on_src g2_ref 2k
rg2_ref_n group_off_src g2_ref_n 2k
rg3_out group_off_src g3_out 2k
rg3_out_n group_on_src g3_out_n 2k
rg3_ref group_on_src g3_ref 2k
rg3_ref_n group_off_src g3_ref_n 2k

xamplifier in out vref phi1 phi1_n phi2 phi2_n g2_out g2_out_n g2_ref g2_ref_n g3_out g3_out_n g3_ref g3_ref_n ib_amplifier vdda 0 amplifier

* next stages as the load, comparators held in reset
xfollow out shifted ib_follower vdda 0 shift_follower
vddd vddd 0 {vdd_logic}
vth_high high_src 0 2.45
rth_high high_src high 1k
vth_low low_src 0 1.65
rth_low low_src low 1k
vstrobe strobe_src 0 0
rstrobe strobe_src strobe 2k
vstrobe_n strobe_n_src 0 {vdd}
rstrobe_n strobe_n_src strobe_n 2k
vrst rst_src 0 {vdd_logic}
rrst rst_src rst_n 2k
xhigh shifted high strobe strobe_n rst_n q_high vdda vddd 0 comparator
xlow low shifted strobe strobe_n rst_n q_low vdda vddd 0 comparator

.control
save v(out) v(vref)
tran 10n 4u

* end of phi2 in the second period
let out_v = -1
let vref_v = -1
meas tran out_v find v(out) at=3990n
meas tran vref_v find v(vref) at=3990n
let rest_error_mv = abs(out_v - vref_v)*1000
if out_v < 0 | vref_v < 0
  echo "error: the output was not sampled"
  let rest_error_mv = 1000
end
echo "rest_error_mv = $&rest_error_mv"
.endc
.end
