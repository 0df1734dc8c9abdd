buffer loop gain and output noise in unity feedback
.include $ROOT/cells/top/buffer.spice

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

* amplifier input at gain ten, auto-zero closed
xw_out out 0 cparasitic c=200f
xcin1 x out cap_cmim w=4u l=4u
xcin2 x out cap_cmim w=4u l=4u
xcin3 x out cap_cmim w=4u l=4u
xcin4 x out cap_cmim w=4u l=4u
xcin5 x out cap_cmim w=4u l=4u
xcin6 x out cap_cmim w=4u l=4u
xcin7 x out cap_cmim w=4u l=4u
xcin8 x out cap_cmim w=4u l=4u
xcin9 x out cap_cmim w=4u l=4u
xcin10 x out cap_cmim w=4u l=4u
xcin11 x out cap_cmim w=4u l=4u
xcin12 x out cap_cmim w=4u l=4u
xcin13 x out cap_cmim w=4u l=4u
xcin14 x out cap_cmim w=4u l=4u
xcin15 x out cap_cmim w=4u l=4u
xcin16 x out cap_cmim w=4u l=4u
xcin17 x out cap_cmim w=4u l=4u
xcin18 x out cap_cmim w=4u l=4u
xcin19 x out cap_cmim w=4u l=4u
xcin20 x out cap_cmim w=4u l=4u
xcfb1 x reference cap_cmim w=4u l=4u
xcfb2 x reference cap_cmim w=4u l=4u
vref reference 0 1.1
xw_x x 0 cparasitic c=50f
xzero x vdda drive 0 sg13_hv_nmos w=0.6u l=0.45u
rinverter drive trip 6.7k
vtrip trip 0 0.9

* closed-loop copy for noise, same load
vin_noise source_noise 0 1.5 ac 1
rsource_noise source_noise in_noise 2k noisy=0
xw_in_noise in_noise 0 cparasitic c=100f
xnoise in_noise out_noise ib_noise vdda 0 buffer
xw_out_noise out_noise 0 cparasitic c=200f
xcin_noise x_noise out_noise cap_cmim w=16u l=20u
xcfb_noise x_noise reference cap_cmim w=4u l=8u
xw_x_noise x_noise 0 cparasitic c=50f
rinverter_noise x_noise trip 9k noisy=0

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
