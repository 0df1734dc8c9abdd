hold-node droop over one 8.2 ms frame and store pedestal

.param store_open=11u
.param measure={store_open+8.2m}
.param i_dark=0 i_bright=340n
.csparam store_open={store_open}
.csparam measure={measure}

vanalog vdda 0 {vdd}
vreset_level reset_level 0 2.9
rreset_level reset_level vrst 1k

* bias for each column
iib_dark vdda ib_dark 2u
rib_dark vdda ib_dark 10meg
iib_bright vdda ib_bright 2u
rib_bright vdda ib_bright 10meg

* two frames of pixel controls, then a row select for the read one frame later, 2 ns edges
* through 2 kohm. every switch starts closed, so the operating point has no floating node.
vsel sel_drive 0 pwl(0 {vdd} 3.079u {vdd} 3.081u 0 6.999u 0 7.001u {vdd}
+ {store_open+79n} {vdd} {store_open+81n} 0 {measure-3.001u} 0 {measure-2.999u} {vdd})
vsel_n sel_n_drive 0 pwl(0 0 3.079u 0 3.081u {vdd} 6.999u {vdd} 7.001u 0
+ {store_open+79n} 0 {store_open+81n} {vdd} {measure-3.001u} {vdd} {measure-2.999u} 0)
vstore store_drive 0 pwl(0 {vdd} 2.999u {vdd} 3.001u 0
+ 10.079u 0 10.081u {vdd} {store_open-1n} {vdd} {store_open+1n} 0)
vstore_n store_n_drive 0 pwl(0 0 2.999u 0 3.001u {vdd}
+ 10.079u {vdd} 10.081u 0 {store_open-1n} 0 {store_open+1n} {vdd})
vcomp comp_drive 0 pwl(0 {vdd} 3.039u {vdd} 3.041u 0
+ 10.079u 0 10.081u {vdd} {store_open+39n} {vdd} {store_open+41n} 0)
vcomp_n comp_n_drive 0 pwl(0 0 3.039u 0 3.041u {vdd}
+ 10.079u {vdd} 10.081u 0 {store_open+39n} 0 {store_open+41n} {vdd})
vreset reset_drive 0 pwl(0 {vdd} 0.999u {vdd} 1.001u 0 4.079u 0 4.081u {vdd} 4.999u {vdd} 5.001u 0
+ 12.079u 0 12.081u {vdd} 12.999u {vdd} 13.001u 0)
vreset_n reset_n_drive 0 pwl(0 0 0.999u 0 1.001u {vdd} 4.079u {vdd} 4.081u 0 4.999u 0 5.001u {vdd}
+ 12.079u {vdd} 12.081u 0 12.999u 0 13.001u {vdd})
rsel sel_drive sel 2k
rsel_n sel_n_drive sel_n 2k
rstore store_drive store 2k
rstore_n store_n_drive store_n 2k
rcomp comp_drive comp 2k
rcomp_n comp_n_drive comp_n 2k
rreset reset_drive reset 2k
rreset_n reset_n_drive reset_n 2k

* the same photocurrent in both integrate periods, a still scene
iphoto_dark iph_dark 0 pwl(0 0 6u 0 6.02u {i_dark} 7.98u {i_dark} 8u 0 14u 0 14.02u {i_dark} 15.98u {i_dark} 16u 0)
iphoto_bright iph_bright 0 pwl(0 0 6u 0 6.02u {i_bright} 7.98u {i_bright} 8u 0 14u 0 14.02u {i_bright} 15.98u {i_bright} 16u 0)

* weak keepers on the photodiodes. the kit junction carries a fixed tail current that would
* drain an idle photodiode within 2 ms at 85 C to the diode model's step near 0.1 V, where
* the run stops. the dark pixel is kept low and the bright one high, so the follower output
* sits on the far side of the stored level in each case, the worst leak in both directions.
vkeep_low keep_low 0 0.8
rkeep_dark iph_dark keep_low 1g
rkeep_bright iph_bright vdda 1g

xpixel_dark iph_dark cur_dark col_pre_dark reset reset_n store store_n comp comp_n sel sel_n vbn_dark vrst vdda 0 pixel
xcolumn_dark cur_dark col_pre_dark vbn_dark ib_dark vdda 0 column
xpixel_bright iph_bright cur_bright col_pre_bright reset reset_n store store_n comp comp_n sel sel_n vbn_bright vrst vdda 0 pixel
xcolumn_bright cur_bright col_pre_bright vbn_bright ib_bright vdda 0 column

.option method=gear reltol=1e-4


.save v(col_pre_dark) v(col_pre_bright)

.control
set noaskquit
let stop = measure + 0.5u
tran 10n $&stop 0 2u

let droop_mv = 1e6
let pedestal_mv = 1e6
let fail = 0
let t_before = store_open - 2n
let t_after = store_open + 75n
let t_end = measure

* col_pre before store opens, after comp opens, and one frame later
let dark_before = -99
let dark_after = -99
let dark_final = -99
let bright_before = -99
let bright_after = -99
let bright_final = -99
meas tran dark_before find v(col_pre_dark) at=$&t_before
meas tran dark_after find v(col_pre_dark) at=$&t_after
meas tran dark_final find v(col_pre_dark) at=$&t_end
meas tran bright_before find v(col_pre_bright) at=$&t_before
meas tran bright_after find v(col_pre_bright) at=$&t_after
meas tran bright_final find v(col_pre_bright) at=$&t_end
let samples = vector(6)
let samples[0] = dark_before
let samples[1] = dark_after
let samples[2] = dark_final
let samples[3] = bright_before
let samples[4] = bright_after
let samples[5] = bright_final
if vecmin(samples) < -98
  echo "error: col_pre not sampled"
  let fail = 1
end
let pedestal_dark_mv = 1e3 * (dark_after - dark_before)
let pedestal_bright_mv = 1e3 * (bright_after - bright_before)
let droop_dark_mv = 1e3 * abs(dark_final - dark_after)
let droop_bright_mv = 1e3 * abs(bright_final - bright_after)
echo "level_dark_v = $&dark_before"
echo "level_bright_v = $&bright_before"
echo "pedestal_dark_mv = $&pedestal_dark_mv"
echo "pedestal_bright_mv = $&pedestal_bright_mv"
echo "droop_dark_mv = $&droop_dark_mv"
echo "droop_bright_mv = $&droop_bright_mv"

* worst of the two levels
if fail = 0
  let droop_mv = droop_dark_mv
  if droop_bright_mv > droop_dark_mv
    let droop_mv = droop_bright_mv
  end
  let pedestal_mv = pedestal_dark_mv
  if abs(pedestal_bright_mv) > abs(pedestal_dark_mv)
    let pedestal_mv = pedestal_bright_mv
  end
end
echo "droop_mv = $&droop_mv"
echo "pedestal_mv = $&pedestal_mv"
.endc
.end
