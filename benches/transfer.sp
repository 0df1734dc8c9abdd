pixel and column transfer through frames of four pixel periods

.param frame=8u
.param i1=110n i2=225n i3=340n i4=450n iramp=27n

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
vreset reset_drive 0 pulse(0 {vdd} 4.079u 2n 2n 0.918u {frame})
vreset_n reset_n_drive 0 pulse({vdd} 0 4.079u 2n 2n 0.918u {frame})
vstore store_drive 0 pulse(0 {vdd} 2.079u 2n 2n 0.918u {frame})
vstore_n store_n_drive 0 pulse({vdd} 0 2.079u 2n 2n 0.918u {frame})
vcomp comp_drive 0 pulse(0 {vdd} 2.079u 2n 2n 0.958u {frame})
vcomp_n comp_n_drive 0 pulse({vdd} 0 2.079u 2n 2n 0.958u {frame})
vsel sel_drive 0 pulse({vdd} 0 3.079u 2n 2n 3.918u {frame})
vsel_n sel_n_drive 0 pulse(0 {vdd} 3.079u 2n 2n 3.918u {frame})
rreset reset_drive reset 2k
rreset_n reset_n_drive reset_n 2k
rstore store_drive store 2k
rstore_n store_n_drive store_n 2k
rcomp comp_drive comp 2k
rcomp_n comp_n_drive comp_n 2k
rsel sel_drive sel 2k
rsel_n sel_n_drive sel_n 2k

* mux enables: col_cur while clk is high, moved 10 ns after the falling edge and 30 ns
* after the rising edge, so the lines are still at rest when they are sampled on the edges
ven_cur en_cur_drive 0 pulse(0 {vdd} 39n 2n 2n 0.968u 2u)
ven_cur_n en_cur_n_drive 0 pulse({vdd} 0 39n 2n 2n 0.968u 2u)
ven_pre en_pre_drive 0 pulse(0 {vdd} 1.019u 2n 2n 1.008u 2u)
ven_pre_n en_pre_n_drive 0 pulse({vdd} 0 1.019u 2n 2n 1.008u 2u)
ren_cur en_cur_drive en_cur 2k
ren_cur_n en_cur_n_drive en_cur_n 2k
ren_pre en_pre_drive en_pre 2k
ren_pre_n en_pre_n_drive en_pre_n 2k
ren_test 0 en_test 2k
ren_test_n vdda en_test_n 2k

* test pins parked
vtest test_drive 0 1.5
rtest_cur test_drive tp_cur 10k
ctest_cur tp_cur 0 2p
rtest_pre test_drive tp_pre 10k
ctest_pre tp_pre 0 2p

* photocurrent during the integrate period of each frame
iphoto iph 0 pwl(0 0
+ {1*frame+6u} 0 {1*frame+6.02u} {i1} {2*frame-0.02u} {i1} {2*frame} 0
+ {2*frame+6u} 0 {2*frame+6.02u} {i2} {3*frame-0.02u} {i2} {3*frame} 0
+ {3*frame+6u} 0 {3*frame+6.02u} {i3} {4*frame-0.02u} {i3} {4*frame} 0
+ {4*frame+6u} 0 {4*frame+6.02u} {i4} {5*frame-0.02u} {i4} {5*frame} 0)

xpixel iph col_cur col_pre reset reset_n store store_n comp comp_n sel sel_n vbn vrst vdda_pixel 0 pixel
xcolumn col_cur col_pre vbn ib vdda_column 0 column
xmux col_cur col_pre tp_cur tp_pre buffer_in en_cur en_cur_n en_pre en_pre_n en_test en_test_n en_test en_test_n vdda 0 mux
xbuffer_in buffer_in 0 cparasitic c=100f

* second pixel for the range, selected and storing throughout, one reset then a slow ramp
vramp_reset ramp_reset_drive 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
vramp_reset_n ramp_reset_n_drive 0 pwl(0 0 2u 0 2.002u {vdd})
rramp_reset ramp_reset_drive ramp_reset 2k
rramp_reset_n ramp_reset_n_drive ramp_reset_n 2k
rramp_closed vdda ramp_closed 2k
rramp_closed_n 0 ramp_closed_n 2k
iramp ramp_iph 0 pwl(0 0 3u 0 3.02u {iramp} 53u {iramp} 53.02u 0)
xramp_pixel ramp_iph ramp_cur ramp_pre ramp_reset ramp_reset_n ramp_closed ramp_closed_n ramp_closed ramp_closed_n ramp_closed ramp_closed_n ramp_vbn vrst vdda 0 pixel
xramp_column ramp_cur ramp_pre ramp_vbn ramp_ib vdda 0 column
iramp_ib vdda ramp_ib 2u
rramp_ib vdda ramp_ib 10meg

* mux on-resistance probe: the col_cur gate closed, a slow input ramp, 10 uA drawn from the output
xprobe_mux probe_in probe_idle probe_idle probe_idle probe_out probe_on probe_off probe_off probe_on probe_off probe_on probe_off probe_on vdda 0 mux
rprobe_on vdda probe_on 2k
rprobe_off 0 probe_off 2k
vprobe probe_drive 0 pwl(0 0.3 1u 0.3 55u 2.85 56u 2.85)
rprobe probe_drive probe_in 10
iprobe_out probe_out 0 dc 10u
rprobe_idle probe_idle 0 1meg

.option method=gear reltol=1e-4

* start the photodiode at its reset level, away from the kit diode's step near 0.1 V, and the open
* hold node at a mid level. a failed operating point turns into a transient one, which
* leaves a leak of a few pS on the hold node.
.ic v(iph)=2.9 v(xpixel.hold)=2 v(xpixel.middle)=2

.save v(iph) v(col_cur) v(col_pre) i(vpixel) i(vcolumn) v(ramp_iph) v(ramp_cur) v(probe_in) v(probe_out)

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

* samples: col_cur and pd when phi1 opens, col_pre at the next rising edge
let pd = vector(6)
let cur = vector(6)
let pre = vector(6)
let settle = vector(6)
let k = 0
while k < 6
  let t_cur = (k + 1) * 8u + 1u
  let t_pre = (k + 2) * 8u + 2u
  let mpd = -99
  let mcur = -99
  let mpre = -99
  let early_cur = -99
  let early_pre = -99
  let t_early_cur = t_cur - 100n
  let t_early_pre = t_pre - 100n
  meas tran mpd find v(iph) at=$&t_cur
  meas tran mcur find v(col_cur) at=$&t_cur
  meas tran mpre find v(col_pre) at=$&t_pre
  meas tran early_cur find v(col_cur) at=$&t_early_cur
  meas tran early_pre find v(col_pre) at=$&t_early_pre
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
echo "col_cur levels: $&cur"
echo "col_pre levels: $&pre"

* least-squares slopes against the photodiode
let mean_pd = mean(pd)
let sxx = mean((pd - mean_pd) * (pd - mean_pd))
if fail = 0 and sxx > 1e-4
  let gain_cur = mean((pd - mean_pd) * (cur - mean(cur))) / sxx
  let gain_pre = mean((pd - mean_pd) * (pre - mean(pre))) / sxx
  let dark_v = cur[0]
  let pd_reset_v = pd[0]
  let cpd_ff = 1e15 * 225n * (2u - 20n) / (pd[0] - pd[2])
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
wrdata transfer_ramp.txt v(ramp_iph) v(ramp_cur)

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

* usable range: lowest col_cur whose local gain is still 90% of gain_cur
set reference = "$&gain_cur"
linearize v(ramp_iph) v(ramp_cur)
let range_low_v = 99
let range_low_pd = 99
let x = v(ramp_iph)
let y = v(ramp_cur)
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
