pixel and column transfer through frames of four pixel periods

.param frame=8u
.param i1=73n i2=149n i3=224n i4=297n iramp=27n
.param t_exposure=3u
.csparam i2={i2}
.csparam t_exposure={t_exposure}

* supplies, split to read the pixel and column currents
vpixel vdda_pixel 0 {vdd}
vcolumn vdda_column 0 {vdd}
vanalog vdda 0 {vdd}
vreset_level reset_level 0 2.9
rreset_level reset_level vrst 1k

* bias
iib vdda ib 2u
rib vdda ib 10meg

* pixel controls, 2 ns edges through 2 kohm
* every switch starts closed, so the operating point has no floating node. reads follow every
* 8 us, on bank b at 0, 16, 32 and 48 us and on bank a in between.
vreset reset_drive 0 pulse({vdd} 0 5.039u 2n 2n 3.998u {frame})
vreset_n reset_n_drive 0 pulse(0 {vdd} 5.039u 2n 2n 3.998u {frame})
vstore_a store_a_drive 0 pwl(0 {vdd} 39n {vdd} 41n 0 7.079u 0 7.081u {vdd} 8.039u {vdd} 8.041u 0 23.079u 0) r=7.079u
vstore_a_n store_a_n_drive 0 pwl(0 0 39n 0 41n {vdd} 7.079u {vdd} 7.081u 0 8.039u 0 8.041u {vdd} 23.079u {vdd}) r=7.079u
vstore_b store_b_drive 0 pwl(0 {vdd} 39n {vdd} 41n 0 15.079u 0 15.081u {vdd} 16.039u {vdd} 16.041u 0 31.079u 0) r=15.079u
vstore_b_n store_b_n_drive 0 pwl(0 0 39n 0 41n {vdd} 15.079u {vdd} 15.081u 0 16.039u 0 16.041u {vdd} 31.079u {vdd}) r=15.079u
vcomp comp_drive 0 pulse({vdd} 0 79n 2n 2n 6.998u {frame})
vcomp_n comp_n_drive 0 pulse(0 {vdd} 79n 2n 2n 6.998u {frame})
vsel sel_drive 0 pulse({vdd} 0 3.079u 2n 2n 3.998u {frame})
vsel_n sel_n_drive 0 pulse(0 {vdd} 3.079u 2n 2n 3.998u {frame})
rreset reset_drive reset 2k
rreset_n reset_n_drive reset_n 2k
rstore_a store_a_drive store_a 2k
rstore_a_n store_a_n_drive store_a_n 2k
rstore_b store_b_drive store_b 2k
rstore_b_n store_b_n_drive store_b_n 2k
rcomp comp_drive comp 2k
rcomp_n comp_n_drive comp_n 2k
rsel sel_drive sel 2k
rsel_n sel_n_drive sel_n 2k

* mux windows in every slot
* the current bank's line is on from 80 ns to 1.04 us and the other line from 1.08 to 2.04 us.
* the bank turns at the reset slot and its copy for the second window 1 us later, both while
* their window is shut, as in the sequencer.
vcur_window cur_window 0 pulse(0 1 79n 2n 2n 0.958u 2u)
vpre_window pre_window 0 pulse(0 1 1.079u 2n 2n 0.958u 2u)
vbank_a bank_a 0 pulse(0 1 3.999u 2n 2n 7.998u {2*frame})
vbank_a_pre bank_a_pre 0 pulse(0 1 4.999u 2n 2n 7.998u {2*frame})
ben_a en_a_drive 0 v={vdd}*(v(cur_window)*v(bank_a)+v(pre_window)*(1-v(bank_a_pre)))
ben_a_n en_a_n_drive 0 v={vdd}-v(en_a_drive)
ben_b en_b_drive 0 v={vdd}*(v(cur_window)*(1-v(bank_a))+v(pre_window)*v(bank_a_pre))
ben_b_n en_b_n_drive 0 v={vdd}-v(en_b_drive)
ren_a en_a_drive en_a 2k
ren_a_n en_a_n_drive en_a_n 2k
ren_b en_b_drive en_b 2k
ren_b_n en_b_n_drive en_b_n 2k
ren_test 0 en_test 2k
ren_test_n vdda en_test_n 2k

* test pins parked
vtest test_drive 0 1.5
rtest_cur test_drive tp_cur 10k
ctest_cur tp_cur 0 2p
rtest_pre test_drive tp_pre 10k
ctest_pre tp_pre 0 2p

* light
* each frame's light is on from the reset slot before its read to the next one. it folds back
* below 0.45 V, far under every level that a frame takes, because a bright frame would otherwise
* drain the photodiode after its store to the kit diode's step near 0.1 V.
vlight light 0 pwl(0 0
+ {1.5*frame} 0 {1.5*frame+20n} {i1} {2.5*frame} {i1} {2.5*frame+20n} {i2}
+ {3.5*frame} {i2} {3.5*frame+20n} {i3} {4.5*frame} {i3} {4.5*frame+20n} {i4}
+ {5.5*frame} {i4} {5.5*frame+20n} 0)
bphoto iph 0 i={v(light)*tanh((v(iph)-0.45)/0.1)}

xpixel iph col_a col_b reset reset_n store_a store_a_n store_b store_b_n comp comp_n sel sel_n vbn vrst vdda_pixel 0 pixel
xcolumn col_a col_b vbn ib vdda_column 0 column
xmux col_a col_b tp_cur tp_pre buffer_in en_a en_a_n en_b en_b_n en_test en_test_n en_test en_test_n vdda 0 mux
xbuffer_in buffer_in 0 cparasitic c=100f

* second pixel for the range, selected and storing on both banks throughout, one reset then a slow ramp
vramp_reset ramp_reset_drive 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
vramp_reset_n ramp_reset_n_drive 0 pwl(0 0 2u 0 2.002u {vdd})
rramp_reset ramp_reset_drive ramp_reset 2k
rramp_reset_n ramp_reset_n_drive ramp_reset_n 2k
rramp_closed vdda ramp_closed 2k
rramp_closed_n 0 ramp_closed_n 2k
iramp ramp_iph 0 pwl(0 0 3u 0 3.02u {iramp} 53u {iramp} 53.02u 0)
xramp_pixel ramp_iph ramp_a ramp_b ramp_reset ramp_reset_n ramp_closed ramp_closed_n ramp_closed ramp_closed_n
+ ramp_closed ramp_closed_n ramp_closed ramp_closed_n ramp_vbn vrst vdda 0 pixel
xramp_column ramp_a ramp_b ramp_vbn ramp_ib vdda 0 column
iramp_ib vdda ramp_ib 2u
rramp_ib vdda ramp_ib 10meg

* mux on-resistance probe: the line a gate closed, a slow input ramp, 10 uA drawn from the output
xprobe_mux probe_in probe_idle probe_idle probe_idle probe_out probe_on probe_off probe_off probe_on probe_off probe_on probe_off probe_on vdda 0 mux
rprobe_on vdda probe_on 2k
rprobe_off 0 probe_off 2k
vprobe probe_drive 0 pwl(0 0.3 1u 0.3 55u 2.85 56u 2.85)
rprobe probe_drive probe_in 10
iprobe_out probe_out 0 dc 10u
rprobe_idle probe_idle 0 1meg

.option method=gear reltol=1e-4

.save v(iph) v(col_a) v(col_b) i(vpixel) i(vcolumn) v(ramp_iph) v(ramp_a) v(probe_in) v(probe_out)

.control
set noaskquit
tran 10n 64u

* figures default to failing values
let dark_v = 99
let pd_reset_v = -99
let gain_cur = -1
let gain_pre = -1
let cpd_ff = -1
let range_low_v = 99
let range_low_pd = 99
let pixel_ua = 99
let column_ua = 99
let column_dark_ua = 99
let lag_mv = 1e3
let settle_mv = 1e3
let mux_ron_max_ohm = 1e9
let fail = 0

* samples: the photodiode as the store opens, and the frame's line as phi1 opens and again at the
* next frame's strobe; frames 0, 2 and 4 are read on bank a
let pd = vector(6)
let cur = vector(6)
let pre = vector(6)
let settle = vector(6)
let k = 0
while k < 6
  let read = (k + 1) * 8u
  let t_take = read + 40n
  let t_cur = read + 1u
  let t_pre = read + 10u
  let mpd = -99
  let mcur = -99
  let mpre = -99
  let early_cur = -99
  let early_pre = -99
  let t_early_cur = t_cur - 100n
  let t_early_pre = t_pre - 100n
  meas tran mpd find v(iph) at=$&t_take
  if k = 2 * floor(k / 2)
    meas tran mcur find v(col_a) at=$&t_cur
    meas tran mpre find v(col_a) at=$&t_pre
    meas tran early_cur find v(col_a) at=$&t_early_cur
    meas tran early_pre find v(col_a) at=$&t_early_pre
  else
    meas tran mcur find v(col_b) at=$&t_cur
    meas tran mpre find v(col_b) at=$&t_pre
    meas tran early_cur find v(col_b) at=$&t_early_cur
    meas tran early_pre find v(col_b) at=$&t_early_pre
  end
  if mpd < -98 or mcur < -98 or mpre < -98 or early_cur < -98 or early_pre < -98
    echo "error: sample $&k missing"
    let fail = 1
  end
  let pd[k] = mpd
  let cur[k] = mcur
  let pre[k] = mpre
  let settle[k] = 1e3 * abs(mcur - early_cur)
  if abs(mpre - early_pre) > abs(mcur - early_cur)
    let settle[k] = 1e3 * abs(mpre - early_pre)
  end
  let k = k + 1
end
echo "pd levels: $&pd"
echo "current-line levels: $&cur"
echo "previous-line levels: $&pre"

* least-squares slopes against the photodiode
let mean_pd = mean(pd)
let sxx = mean((pd - mean_pd) * (pd - mean_pd))
if fail = 0 and sxx > 1e-4
  let gain_cur = mean((pd - mean_pd) * (cur - mean(cur))) / sxx
  let gain_pre = mean((pd - mean_pd) * (pre - mean(pre))) / sxx
  let dark_v = cur[0]
  let pd_reset_v = pd[0]
  let cpd_ff = 1e15 * i2 * t_exposure / (pd[0] - pd[2])
  let lag_mv = 1e3 * (cur[5] - cur[0])
  let settle_mv = vecmax(settle)
else
  echo "error: photodiode levels do not spread"
end

* static currents over the read period of frame 3, and the column at the dark level
let ipix = 99
let icol = 99
let icol_dark = 99
meas tran ipix avg i(vpixel) from=24.05u to=25.95u
meas tran icol avg i(vcolumn) from=24.05u to=25.95u
meas tran icol_dark avg i(vcolumn) from=8.05u to=9.95u
if icol_dark < 98
  let column_dark_ua = -1e6 * icol_dark
end
if ipix < 98
  let pixel_ua = -1e6 * ipix
end
if icol < 98
  let column_ua = -1e6 * icol
end

* mux on-resistance over 0.3 to 2.85 V
* ramp pixel's column level against its photodiode, for the datasheet's transfer curve
wrdata transfer_ramp.txt v(ramp_iph) v(ramp_a)

let ron = (v(probe_in) - v(probe_out)) / 10u
let mux_ron_max_ohm = vecmax(ron * (time gt 1.5u) * (time lt 55u))

echo "dark_v = $&dark_v"
echo "pd_reset_v = $&pd_reset_v"
echo "gain_cur = $&gain_cur"
echo "gain_pre = $&gain_pre"
echo "cpd_ff = $&cpd_ff"
echo "pixel_ua = $&pixel_ua"
echo "column_ua = $&column_ua"
echo "column_dark_ua = $&column_dark_ua"
echo "lag_mv = $&lag_mv"
echo "settle_mv = $&settle_mv"
echo "mux_ron_max_ohm = $&mux_ron_max_ohm"

* usable range: lowest column level whose local gain is still 90% of gain_cur
set reference = "$&gain_cur"
linearize v(ramp_iph) v(ramp_a)
let range_low_v = 99
let range_low_pd = 99
let x = v(ramp_iph)
let y = v(ramp_a)
let n = length(x)
let j = 20
while j < n - 20
  let step = x[j - 20] - x[j + 20]
  if time[j] > 4u and step > 1e-3
    let slope = (y[j - 20] - y[j + 20]) / step
    if slope < 0.9 * $reference
      break
    end
    let range_low_v = y[j]
    let range_low_pd = x[j]
  end
  let j = j + 1
end
if range_low_v > 98
  echo "error: no usable range on the ramp"
else
  echo "range_low_pd_v = $&range_low_pd"
end

echo "range_low_v = $&range_low_v"
.endc
.end
