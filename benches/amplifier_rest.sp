rest level of the switched-capacitor amplifier at gain ten, driven through the level shifters
.include $ROOT/cells/top/amplifier.spice
.include $ROOT/cells/complement.spice
.include $ROOT/cells/level_up.spice
.include $ROOT/cells/shift_follower.spice
.include $ROOT/cells/comparator.spice

.option method=gear reltol=1e-4

* logic supply first, then the analog one
vdda vdda 0 pwl(0 0 0.5u 0 2.5u {vdd})
vddd vddd 0 pwl(0 0 0.2u {vdd_logic})
iib_amplifier vdda ib_amplifier 2u
rib_amplifier vdda ib_amplifier 10meg
iib_follower vdda ib_follower 2u
rib_follower vdda ib_follower 10meg

* column level held at 1.5 V, so D = 0
vin in_src 0 1.5
rin in_src in 1k
vref vref_src 0 1.1
rref vref_src vref 1k

* logic-level phases with 2 ns edges through 500 ohm, timed as the sequencer gives them
vphi1 l_phi1s 0 pulse(0 {vdd_logic} 5.08u 2n 2n 918n 2u)
vphi2 l_phi2s 0 pulse(0 {vdd_logic} 4.04u 2n 2n 998n 2u)
vlow l_lows 0 0
vhigh l_highs 0 {vdd_logic}
rphi1 l_phi1s l_phi1 500
rphi2 l_phi2s l_phi2 500
rlow l_lows l_low 500
rhigh l_highs l_high 500

* groups 2 and 3 held at vref
xup_phi1 l_phi1 phi1 phi1_n vdda vddd 0 level_up
xup_phi2 l_phi2 phi2 phi2_n vdda vddd 0 level_up
xup_g2_out l_low g2_out g2_out_n vdda vddd 0 level_up
xup_g2_ref l_high g2_ref g2_ref_n vdda vddd 0 level_up
xup_g3_out l_low g3_out g3_out_n vdda vddd 0 level_up
xup_g3_ref l_high g3_ref g3_ref_n vdda vddd 0 level_up
xw_phi1 phi1 0 cparasitic c=15f
xw_phi2 phi2 0 cparasitic c=15f

xamplifier in out vref phi1 phi2 phi2_n g2_out g2_out_n g2_ref g2_ref_n g3_out g3_out_n g3_ref g3_ref_n ib_amplifier vdda 0 amplifier

* next stages as the load, comparators held in reset
xfollow out shifted ib_follower vdda 0 shift_follower
vth_high high_src 0 2.28
rth_high high_src th_high 1k
vth_low low_src 0 1.48
rth_low low_src th_low 1k
vrst rst_src 0 {vdd_logic}
rrst rst_src rst_n 2k
xhigh shifted th_high 0 vdda rst_n q_high vdda vddd 0 comparator
xlow th_low shifted 0 vdda rst_n q_low vdda vddd 0 comparator

.control
save v(out) v(vref)
tran 10n 13.1u

* end of phi2 in the fifth period, after the bias filters have settled from power-up
let out_v = -1
let vref_v = -1
meas tran out_v find v(out) at=13.0u
meas tran vref_v find v(vref) at=13.0u
let rest_error_mv = abs(out_v - vref_v)*1000
if out_v < 0 | vref_v < 0
  echo "error: the output was not sampled"
  let rest_error_mv = 1000
end
echo "rest_error_mv = $&rest_error_mv"
.endc
.end
