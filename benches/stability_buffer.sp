buffer loop gain and output noise in unity feedback
.include $ROOT/cells/top/buffer.spice
.include $ROOT/cells/top/amplifier.spice

.option method=gear reltol=1e-4
vdd vdda 0 {vdd}
vbias bias_supply 0 {vdd}
iib bias_supply ib 2u
rib bias_supply ib 10meg
iib_noise bias_supply ib_noise 2u
rib_noise bias_supply ib_noise 10meg

* input through the mux
vin source 0 1.5
rsource source in 2k
xw_in in 0 cparasitic c=100f

* loop broken for ac only: voltage run on vinject, current run on iinject
xdut in feedback out ib vdda 0 buffer_core
vinject break out dc 0 ac 1
vsense break feedback dc 0
iinject 0 break dc 0 ac 0

* the amplifier in phi1 at gain ten as the load, switch gates held at the rails through 2 kohm
xw_out out 0 cparasitic c=200f
iib_amplifier bias_supply ib_amplifier 2u
rib_amplifier bias_supply ib_amplifier 10meg
vref reference_source 0 1.1
rref reference_source reference 1k
xamplifier out amplifier_out reference phi1 phi2 phi2_n g2_out g2_out_n g2_ref g2_ref_n
+ g3_out g3_out_n g3_ref g3_ref_n ib_amplifier vdda 0 amplifier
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

* closed-loop copy for noise, same load
vin_noise source_noise 0 1.5 ac 1
rsource_noise source_noise in_noise 2k noisy=0
xw_in_noise in_noise 0 cparasitic c=100f
xnoise in_noise out_noise ib_noise vdda 0 buffer
xw_out_noise out_noise 0 cparasitic c=200f
iib_amplifier_noise bias_supply ib_amplifier_noise 2u
rib_amplifier_noise bias_supply ib_amplifier_noise 10meg
xamplifier_noise out_noise amplifier_out_noise reference phi1 phi2 phi2_n g2_out g2_out_n g2_ref g2_ref_n
+ g3_out g3_out_n g3_ref g3_ref_n ib_amplifier_noise vdda 0 amplifier

.control
* at fast the operating point of the extracted buffer at 1.5 V is found only by the
* transient op, which is held to 10 ns steps, as the range bench does
optran 1 1 1 10n 10u 0
let pm_low_deg = -1
let pm_mid_deg = -1
let pm_high_deg = -1
let ugf_low_mhz = -1
let ugf_mid_mhz = -1
let ugf_high_mhz = -1
let level = 0
foreach vcm 0.5 1.5 2.5
  let const.level = const.level + 1
  alter vin dc = $vcm
  alter @vinject[acmag] = 1
  alter @iinject[acmag] = 0
  ac dec 40 1k 1g
  let tv = -v(out)/v(break)
  set voltage_run = $curplot
  alter @vinject[acmag] = 0
  alter @iinject[acmag] = 1
  ac dec 40 1k 1g
  let ti = i(vinject)/i(vsense)
  let tv = {$voltage_run}.tv
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_phase = cph(loop)*180/pi
  let ugf = -1
  let phase_ugf = -999
  meas ac ugf when loop_db=0 fall=1
  meas ac phase_ugf find loop_phase when loop_db=0 fall=1
  let pm = 180 + phase_ugf
  if ugf < 0
    echo "error: no unity-gain crossing at $vcm V"
    let pm = -1
  end
  if const.level = 1
    let const.pm_low_deg = pm
    let const.ugf_low_mhz = ugf/1e6
  end
  if const.level = 2
    let const.pm_mid_deg = pm
    let const.ugf_mid_mhz = ugf/1e6
  end
  if const.level = 3
    let const.pm_high_deg = pm
    let const.ugf_high_mhz = ugf/1e6
  end
end
setplot const
let buffer_pm_deg = pm_low_deg
if pm_mid_deg < buffer_pm_deg
  let buffer_pm_deg = pm_mid_deg
end
if pm_high_deg < buffer_pm_deg
  let buffer_pm_deg = pm_high_deg
end
echo "pm_low_deg = $&pm_low_deg"
echo "pm_mid_deg = $&pm_mid_deg"
echo "pm_high_deg = $&pm_high_deg"
echo "ugf_low_mhz = $&ugf_low_mhz"
echo "ugf_mid_mhz = $&ugf_mid_mhz"
echo "ugf_high_mhz = $&ugf_high_mhz"
echo "buffer_pm_deg = $&buffer_pm_deg"

noise v(out_noise) vin_noise dec 20 1k 1g
let buffer_noise_uv = onoise_total*1e6
echo "buffer_noise_uv = $&buffer_noise_uv"
.endc
.end
