phase margin of the switched-capacitor amplifier in phi2

vdda vdda 0 {vdd}
vddd vddd 0 {vdd_logic}
vin in_src 0 1.5
vref vref_src 0 1.1
vstrobe strobe 0 0
vstrobe_n strobe_n 0 {vdd}
vrst rst_n 0 {vdd_logic}
vth_high high 0 2.28
vth_low low 0 1.48

* amplify phase, phi1 open and phi2 closed
vphi1 phi1 0 0
vphi1_n phi1_n 0 {vdd}
vphi2 phi2 0 {vdd}
vphi2_n phi2_n 0 0

* gain controls of each setting
vg2_out_ten g2_out_ten 0 0
vg2_out_n_ten g2_out_n_ten 0 {vdd}
vg2_ref_ten g2_ref_ten 0 {vdd}
vg2_ref_n_ten g2_ref_n_ten 0 0
vg3_out_ten g3_out_ten 0 0
vg3_out_n_ten g3_out_n_ten 0 {vdd}
vg3_ref_ten g3_ref_ten 0 {vdd}
vg3_ref_n_ten g3_ref_n_ten 0 0
vg2_out_five g2_out_five 0 {vdd}
vg2_out_n_five g2_out_n_five 0 0
vg2_ref_five g2_ref_five 0 0
vg2_ref_n_five g2_ref_n_five 0 {vdd}
vg3_out_five g3_out_five 0 0
vg3_out_n_five g3_out_n_five 0 {vdd}
vg3_ref_five g3_ref_five 0 {vdd}
vg3_ref_n_five g3_ref_n_five 0 0
vg2_out_two g2_out_two 0 {vdd}
vg2_out_n_two g2_out_n_two 0 0
vg2_ref_two g2_ref_two 0 0
vg2_ref_n_two g2_ref_n_two 0 {vdd}
vg3_out_two g3_out_two 0 {vdd}
vg3_out_n_two g3_out_n_two 0 0
vg3_ref_two g3_ref_two 0 0
vg3_ref_n_two g3_ref_n_two 0 {vdd}

* Each setting has two copies, with the loop broken between the inverter output
* (drive) and the feedback side (out), one for voltage and one for current injection.
* The inverter input gets its DC path through rf and rg, which set the operating
* point of out near vref.

* ten, voltage injection
iib_ten_voltage vdda ib_ten_voltage 2u
rib_ten_voltage vdda ib_ten_voltage 10meg
iibf_ten_voltage vdda ibf_ten_voltage 2u
ribf_ten_voltage vdda ibf_ten_voltage 10meg
rin_ten_voltage in_src in_ten_voltage 1k
rref_ten_voltage vref_src vref_ten_voltage 1k
xa_ten_voltage in_ten_voltage out_ten_voltage drive_ten_voltage vref_ten_voltage phi1 phi1_n phi2 phi2_n g2_out_ten g2_out_n_ten g2_ref_ten g2_ref_n_ten g3_out_ten g3_out_n_ten g3_ref_ten g3_ref_n_ten ib_ten_voltage vdda 0 amplifier_loop
vinj_ten_voltage out_ten_voltage drive_ten_voltage dc 0 ac 1
rf_ten_voltage out_ten_voltage xa_ten_voltage.x 1G noisy=0
rg_ten_voltage xa_ten_voltage.x 0 1e20 noisy=0
xf_ten_voltage out_ten_voltage shifted_ten_voltage ibf_ten_voltage vdda 0 shift_follower
xh_ten_voltage shifted_ten_voltage high strobe strobe_n rst_n qh_ten_voltage vdda vddd 0 comparator
xl_ten_voltage low shifted_ten_voltage strobe strobe_n rst_n ql_ten_voltage vdda vddd 0 comparator

* ten, current injection
iib_ten_current vdda ib_ten_current 2u
rib_ten_current vdda ib_ten_current 10meg
iibf_ten_current vdda ibf_ten_current 2u
ribf_ten_current vdda ibf_ten_current 10meg
rin_ten_current in_src in_ten_current 1k
rref_ten_current vref_src vref_ten_current 1k
xa_ten_current in_ten_current out_ten_current drive_ten_current vref_ten_current phi1 phi1_n phi2 phi2_n g2_out_ten g2_out_n_ten g2_ref_ten g2_ref_n_ten g3_out_ten g3_out_n_ten g3_ref_ten g3_ref_n_ten ib_ten_current vdda 0 amplifier_loop
vf_ten_current node_ten_current out_ten_current 0
vr_ten_current node_ten_current drive_ten_current 0
iinj_ten_current 0 node_ten_current dc 0 ac 1
rf_ten_current out_ten_current xa_ten_current.x 1G noisy=0
rg_ten_current xa_ten_current.x 0 1e20 noisy=0
xf_ten_current out_ten_current shifted_ten_current ibf_ten_current vdda 0 shift_follower
xh_ten_current shifted_ten_current high strobe strobe_n rst_n qh_ten_current vdda vddd 0 comparator
xl_ten_current low shifted_ten_current strobe strobe_n rst_n ql_ten_current vdda vddd 0 comparator

* five, voltage injection
iib_five_voltage vdda ib_five_voltage 2u
rib_five_voltage vdda ib_five_voltage 10meg
iibf_five_voltage vdda ibf_five_voltage 2u
ribf_five_voltage vdda ibf_five_voltage 10meg
rin_five_voltage in_src in_five_voltage 1k
rref_five_voltage vref_src vref_five_voltage 1k
xa_five_voltage in_five_voltage out_five_voltage drive_five_voltage vref_five_voltage phi1 phi1_n phi2 phi2_n g2_out_five g2_out_n_five g2_ref_five g2_ref_n_five g3_out_five g3_out_n_five g3_ref_five g3_ref_n_five ib_five_voltage vdda 0 amplifier_loop
vinj_five_voltage out_five_voltage drive_five_voltage dc 0 ac 1
rf_five_voltage out_five_voltage xa_five_voltage.x 1G noisy=0
rg_five_voltage xa_five_voltage.x 0 1e20 noisy=0
xf_five_voltage out_five_voltage shifted_five_voltage ibf_five_voltage vdda 0 shift_follower
xh_five_voltage shifted_five_voltage high strobe strobe_n rst_n qh_five_voltage vdda vddd 0 comparator
xl_five_voltage low shifted_five_voltage strobe strobe_n rst_n ql_five_voltage vdda vddd 0 comparator

* five, current injection
iib_five_current vdda ib_five_current 2u
rib_five_current vdda ib_five_current 10meg
iibf_five_current vdda ibf_five_current 2u
ribf_five_current vdda ibf_five_current 10meg
rin_five_current in_src in_five_current 1k
rref_five_current vref_src vref_five_current 1k
xa_five_current in_five_current out_five_current drive_five_current vref_five_current phi1 phi1_n phi2 phi2_n g2_out_five g2_out_n_five g2_ref_five g2_ref_n_five g3_out_five g3_out_n_five g3_ref_five g3_ref_n_five ib_five_current vdda 0 amplifier_loop
vf_five_current node_five_current out_five_current 0
vr_five_current node_five_current drive_five_current 0
iinj_five_current 0 node_five_current dc 0 ac 1
rf_five_current out_five_current xa_five_current.x 1G noisy=0
rg_five_current xa_five_current.x 0 1e20 noisy=0
xf_five_current out_five_current shifted_five_current ibf_five_current vdda 0 shift_follower
xh_five_current shifted_five_current high strobe strobe_n rst_n qh_five_current vdda vddd 0 comparator
xl_five_current low shifted_five_current strobe strobe_n rst_n ql_five_current vdda vddd 0 comparator

* two, voltage injection
iib_two_voltage vdda ib_two_voltage 2u
rib_two_voltage vdda ib_two_voltage 10meg
iibf_two_voltage vdda ibf_two_voltage 2u
ribf_two_voltage vdda ibf_two_voltage 10meg
rin_two_voltage in_src in_two_voltage 1k
rref_two_voltage vref_src vref_two_voltage 1k
xa_two_voltage in_two_voltage out_two_voltage drive_two_voltage vref_two_voltage phi1 phi1_n phi2 phi2_n g2_out_two g2_out_n_two g2_ref_two g2_ref_n_two g3_out_two g3_out_n_two g3_ref_two g3_ref_n_two ib_two_voltage vdda 0 amplifier_loop
vinj_two_voltage out_two_voltage drive_two_voltage dc 0 ac 1
rf_two_voltage out_two_voltage xa_two_voltage.x 1G noisy=0
rg_two_voltage xa_two_voltage.x 0 1e20 noisy=0
xf_two_voltage out_two_voltage shifted_two_voltage ibf_two_voltage vdda 0 shift_follower
xh_two_voltage shifted_two_voltage high strobe strobe_n rst_n qh_two_voltage vdda vddd 0 comparator
xl_two_voltage low shifted_two_voltage strobe strobe_n rst_n ql_two_voltage vdda vddd 0 comparator

* two, current injection
iib_two_current vdda ib_two_current 2u
rib_two_current vdda ib_two_current 10meg
iibf_two_current vdda ibf_two_current 2u
ribf_two_current vdda ibf_two_current 10meg
rin_two_current in_src in_two_current 1k
rref_two_current vref_src vref_two_current 1k
xa_two_current in_two_current out_two_current drive_two_current vref_two_current phi1 phi1_n phi2 phi2_n g2_out_two g2_out_n_two g2_ref_two g2_ref_n_two g3_out_two g3_out_n_two g3_ref_two g3_ref_n_two ib_two_current vdda 0 amplifier_loop
vf_two_current node_two_current out_two_current 0
vr_two_current node_two_current drive_two_current 0
iinj_two_current 0 node_two_current dc 0 ac 1
rf_two_current out_two_current xa_two_current.x 1G noisy=0
rg_two_current xa_two_current.x 0 1e20 noisy=0
xf_two_current out_two_current shifted_two_current ibf_two_current vdda 0 shift_follower
xh_two_current shifted_two_current high strobe strobe_n rst_n qh_two_current vdda vddd 0 comparator
xl_two_current low shifted_two_current strobe strobe_n rst_n ql_two_current vdda vddd 0 comparator

* start near the auto-zero level to help the operating point
.nodeset v(xa_ten_voltage.x)=0.9 v(out_ten_voltage)=0.9
+ v(xa_ten_current.x)=0.9 v(out_ten_current)=0.9
+ v(xa_five_voltage.x)=0.9 v(out_five_voltage)=0.9
+ v(xa_five_current.x)=0.9 v(out_five_current)=0.9
+ v(xa_two_voltage.x)=0.9 v(out_two_voltage)=0.9
+ v(xa_two_current.x)=0.9 v(out_two_current)=0.9

.control
let out_error = 0
op
foreach name ten five two
  foreach kind voltage current
    let trip = v(xa_{$name}_{$kind}.x)
    let rg = 1e9*trip/(v(vref_src) - trip)
    alter rg_{$name}_{$kind} = rg
  end
end
op
foreach name ten five two
  let out_op = v(out_{$name}_voltage)
  echo "out_op_{$name}_v = $&out_op"
  foreach kind voltage current
    let out_copy = v(out_{$name}_{$kind})
    if abs(out_copy - v(vref_src)) > 0.05
      let const.out_error = const.out_error + 1
    end
  end
end

ac dec 20 10k 10g
let pm_worst = 180
foreach name ten five two
  let tv = -v(drive_{$name}_voltage)/v(out_{$name}_voltage)
  let ti = i(vr_{$name}_current)/i(vf_{$name}_current)
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_mag = mag(loop)
  let loop_phase = 180/pi*cph(loop)
  let unity = 0
  let phase = -180
  meas ac unity when loop_mag=1 fall=1
  meas ac phase find loop_phase at=$&unity
  let pm = 180 + phase
  if unity <= 0
    let pm = 0
  end
  let dc_gain_db = db(loop_mag[0])
  let unity_mhz = unity/1e6
  echo "loop_gain_{$name}_db = $&dc_gain_db"
  echo "unity_{$name}_mhz = $&unity_mhz"
  echo "pm_{$name}_deg = $&pm"
  if pm < pm_worst
    let pm_worst = pm
  end
end
if const.out_error > 0
  echo "error: the operating point of out is off the rest level"
  let pm_worst = 0
end
echo "amplifier_pm_deg = $&pm_worst"
.endc
.end
