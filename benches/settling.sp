buffer settling of a 2 V step into the amplifier input
.include $ROOT/cells/top/buffer.spice
.include $ROOT/cells/top/amplifier.spice

.option method=gear reltol=1e-4
vdd vdda 0 {vdd}
vbias bias_supply 0 {vdd}
iib bias_supply ib 2u
rib bias_supply ib 10meg

* step through the mux on-resistance
vstep source 0 pwl(0 0.6 0.5u 0.6 0.502u 2.6 2u 2.6 2.002u 0.6)
rmux source in 2k
xw_in in 0 cparasitic c=100f

xdut in out ib vdda 0 buffer

* amplifier in phi1 at gain ten
vdda_amplifier vdda_amplifier 0 {vdd}
iib_amplifier bias_supply ib_amplifier 2u
rib_amplifier bias_supply ib_amplifier 10meg
vref reference_source 0 1.1
rref reference_source reference 1k
xamplifier out amplifier_out reference phi1 phi2 phi2_n g2_out g2_out_n g2_ref g2_ref_n
+ g3_out g3_out_n g3_ref g3_ref_n ib_amplifier vdda_amplifier 0 amplifier

* switch gates held at the rails through 2 kohm
* phi1 and the reset of groups 2 and 3 closed, phi2 and their output switches open
vhigh gate_high 0 {vdd}
rphi1 gate_high phi1 2k
rphi2 0 phi2 2k
rphi2_n gate_high phi2_n 2k
rg2_out 0 g2_out 2k
rg2_out_n gate_high g2_out_n 2k
rg2_ref gate_high g2_ref 2k
rg2_ref_n 0 g2_ref_n 2k
rg3_out 0 g3_out 2k
rg3_out_n gate_high g3_out_n 2k
rg3_ref gate_high g3_ref 2k
rg3_ref_n 0 g3_ref_n 2k

.control
save v(out) i(vdd)
tran 0.2n 3.5u 0 1n

* final values from the last 100 ns of each level
meas tran high_final avg v(out) from=1.9u to=2.0u
meas tran low_final avg v(out) from=3.4u to=3.5u
let error_rise = abs(v(out) - high_final)
let error_fall = abs(v(out) - low_final)

* last exit from the 1 mV band, from the 50% point of the source edge
let rise_last = -1
let fall_last = -1
meas tran rise_last when error_rise=1m cross=last from=0.501u to=2.0u
meas tran fall_last when error_fall=1m cross=last from=2.001u to=3.5u
let rise_ns = 9999
let fall_ns = 9999
if rise_last > 0
  let rise_ns = (rise_last - 0.501u)*1e9
else
  echo "error: rising edge never leaves the 1 mV band"
end
if fall_last > 0
  let fall_ns = (fall_last - 2.001u)*1e9
else
  echo "error: falling edge never leaves the 1 mV band"
end
let time_ns = rise_ns
if fall_ns > rise_ns
  let time_ns = fall_ns
end

* supply current at rest, both levels
meas tran idle_low avg i(vdd) from=0.3u to=0.5u
meas tran idle_high avg i(vdd) from=1.8u to=2.0u
let idle_low_ua = -idle_low*1e6
let idle_high_ua = -idle_high*1e6

echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "time_ns = $&time_ns"
echo "idle_low_ua = $&idle_low_ua"
echo "idle_high_ua = $&idle_high_ua"
.endc
.end
