hold-node droop over one 8.2 ms frame and store pedestal

.param period=8.2m
.param read1=4u
.param read2=12u
.param read3={read2+period}
.param store_open={read2+40n}
.param i_bright=224n
.csparam read2={read2}
.csparam read3={read3}
.csparam store_open={store_open}

vanalog vdda 0 {vdd}
vreset_level reset_level 0 2.9
rreset_level reset_level vrst 1k

* bias for each column
iib_dark vdda ib_dark 2u
rib_dark vdda ib_dark 10meg
iib_bright vdda ib_bright 2u
rib_bright vdda ib_bright 10meg

* pixel controls, 2 ns edges through 2 kohm
* every switch starts closed, so the operating point has no floating node. frame 1 is taken on
* bank b, frame 2 on bank a, and frame 3 writes bank b again one frame period later, beside the
* held frame 2.
vreset reset_drive 0 pwl(0 {vdd} 1.039u {vdd} 1.041u 0 {read1+1.039u} 0 {read1+1.041u} {vdd}
+ {read1+5.039u} {vdd} {read1+5.041u} 0 {read2+1.039u} 0 {read2+1.041u} {vdd} {read2+5.039u} {vdd} {read2+5.041u} 0)
vreset_n reset_n_drive 0 pwl(0 0 1.039u 0 1.041u {vdd} {read1+1.039u} {vdd} {read1+1.041u} 0
+ {read1+5.039u} 0 {read1+5.041u} {vdd} {read2+1.039u} {vdd} {read2+1.041u} 0 {read2+5.039u} 0 {read2+5.041u} {vdd})
vstore_a store_a_drive 0 pwl(0 {vdd} 0.999u {vdd} 1.001u 0
+ {read2-0.921u} 0 {read2-0.919u} {vdd} {store_open-1n} {vdd} {store_open+1n} 0)
vstore_a_n store_a_n_drive 0 pwl(0 0 0.999u 0 1.001u {vdd}
+ {read2-0.921u} {vdd} {read2-0.919u} 0 {store_open-1n} 0 {store_open+1n} {vdd})
vstore_b store_b_drive 0 pwl(0 {vdd} {read1+39n} {vdd} {read1+41n} 0
+ {read3-0.921u} 0 {read3-0.919u} {vdd} {read3+39n} {vdd} {read3+41n} 0)
vstore_b_n store_b_n_drive 0 pwl(0 0 {read1+39n} 0 {read1+41n} {vdd}
+ {read3-0.921u} {vdd} {read3-0.919u} 0 {read3+39n} 0 {read3+41n} {vdd})
vcomp comp_drive 0 pwl(0 {vdd} {read1+79n} {vdd} {read1+81n} 0
+ {read2-0.921u} 0 {read2-0.919u} {vdd} {read2+79n} {vdd} {read2+81n} 0
+ {read3-0.921u} 0 {read3-0.919u} {vdd} {read3+79n} {vdd} {read3+81n} 0)
vcomp_n comp_n_drive 0 pwl(0 0 {read1+79n} 0 {read1+81n} {vdd}
+ {read2-0.921u} {vdd} {read2-0.919u} 0 {read2+79n} 0 {read2+81n} {vdd}
+ {read3-0.921u} {vdd} {read3-0.919u} 0 {read3+79n} 0 {read3+81n} {vdd})
vsel sel_drive 0 pwl(0 {vdd} {read1+3.079u} {vdd} {read1+3.081u} 0
+ {read2-0.921u} 0 {read2-0.919u} {vdd} {read2+3.079u} {vdd} {read2+3.081u} 0
+ {read3-0.921u} 0 {read3-0.919u} {vdd})
vsel_n sel_n_drive 0 pwl(0 0 {read1+3.079u} 0 {read1+3.081u} {vdd}
+ {read2-0.921u} {vdd} {read2-0.919u} 0 {read2+3.079u} 0 {read2+3.081u} {vdd}
+ {read3-0.921u} {vdd} {read3-0.919u} 0)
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

* bright pixel's light
* it is steady through frames 1 and 2 and off from the reset slot after frame 2. it folds back
* below 0.45 V, far under the level that a frame takes, because it would otherwise drain the
* photodiode after each store to the kit diode's step near 0.1 V.
vlight light 0 pwl(0 {i_bright} {read2+4u} {i_bright} {read2+4.02u} 0)
bphoto_bright iph_bright 0 i={v(light)*tanh((v(iph_bright)-0.45)/0.1)}

* weak keepers on the photodiodes. the kit junction carries a fixed tail current that would
* drain an idle photodiode within 2 ms at 85 C to the diode model's step near 0.1 V, where
* the run stops. the dark pixel is kept low and the bright one high, so the follower output
* sits on the far side of the held level in each case, the worst leak in both directions, and
* frame 3 drives that far level onto the middle node beside the held bank.
vkeep_low keep_low 0 0.8
rkeep_dark iph_dark keep_low 1g
rkeep_bright iph_bright vdda 1g

xpixel_dark iph_dark a_dark b_dark reset reset_n store_a store_a_n store_b store_b_n comp comp_n sel sel_n
+ vbn_dark vrst vdda 0 pixel
xcolumn_dark a_dark b_dark vbn_dark ib_dark vdda 0 column
xpixel_bright iph_bright a_bright b_bright reset reset_n store_a store_a_n store_b store_b_n comp comp_n sel sel_n
+ vbn_bright vrst vdda 0 pixel
xcolumn_bright a_bright b_bright vbn_bright ib_bright vdda 0 column

.option method=gear reltol=1e-4

.save v(a_dark) v(a_bright) v(xpixel_dark.hold_a) v(xpixel_bright.hold_a)

.control
set noaskquit
let stop = read3 + 2.05u
tran 10n $&stop 0 2u

let droop_mv = 1e6
let pedestal_mv = 1e6
let fail = 0

* pedestal on the hold node
* the bright hold node still tracks the photodiode when its store opens, so its level at that
* instant is extrapolated from two samples before the edge. the level after it is taken 3 ns
* later, because line a lags the tracking and then drags the node through the follower's gate.
let t_track = store_open - 20n
let t_before = store_open - 2n
let t_after = store_open + 3n
let dark_track = -99
let dark_before = -99
let dark_after = -99
let bright_track = -99
let bright_before = -99
let bright_after = -99
meas tran dark_track find v(xpixel_dark.hold_a) at=$&t_track
meas tran dark_before find v(xpixel_dark.hold_a) at=$&t_before
meas tran dark_after find v(xpixel_dark.hold_a) at=$&t_after
meas tran bright_track find v(xpixel_bright.hold_a) at=$&t_track
meas tran bright_before find v(xpixel_bright.hold_a) at=$&t_before
meas tran bright_after find v(xpixel_bright.hold_a) at=$&t_after

* line a at the strobe of frame 2 and at the strobe of frame 3, with row select closed for the
* same time before each, so the column's own settling cancels
let t_held = read2 + 1.999u
let t_end = read3 + 1.999u
let dark_held = -99
let dark_final = -99
let bright_held = -99
let bright_final = -99
meas tran dark_held find v(a_dark) at=$&t_held
meas tran dark_final find v(a_dark) at=$&t_end
meas tran bright_held find v(a_bright) at=$&t_held
meas tran bright_final find v(a_bright) at=$&t_end

let samples = vector(10)
let samples[0] = dark_track
let samples[1] = dark_before
let samples[2] = dark_after
let samples[3] = bright_track
let samples[4] = bright_before
let samples[5] = bright_after
let samples[6] = dark_held
let samples[7] = dark_final
let samples[8] = bright_held
let samples[9] = bright_final
if vecmin(samples) < -98
  echo "error: hold node or line a not sampled"
  let fail = 1
end
let slope_dark = (dark_before - dark_track) / (t_before - t_track)
let slope_bright = (bright_before - bright_track) / (t_before - t_track)
let pedestal_dark_mv = 1e3 * (dark_after - dark_before - slope_dark * (store_open - t_before))
let pedestal_bright_mv = 1e3 * (bright_after - bright_before - slope_bright * (store_open - t_before))
let droop_dark_mv = 1e3 * abs(dark_final - dark_held)
let droop_bright_mv = 1e3 * abs(bright_final - bright_held)
echo "level_dark_v = $&dark_held"
echo "level_bright_v = $&bright_held"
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
