pixel over two real frames with the exposure set by the photodiode reset

.param exposure=32
.param period=8.2m
.param read0=4u
.param read1={read0+period}
.param read2={read0+2*period}
.param lead={2u*(2+4*exposure)}
.param t_exposure={lead-40n}
.param i_still={0.44p/t_exposure}
.param i_bottom=500n
.csparam read0={read0}
.csparam read1={read1}
.csparam read2={read2}
.csparam t_exposure={t_exposure}

vanalog vdda 0 {vdd}
vreset_level reset_level 0 2.9
rreset_level reset_level vrst 1k

* bias for each column
iib_dark vdda ib_dark 2u
rib_dark vdda ib_dark 10meg
iib_still vdda ib_still 2u
rib_still vdda ib_still 10meg
iib_bottom vdda ib_bottom 2u
rib_bottom vdda ib_bottom 10meg

* pixel controls, 2 ns edges through 2 kohm
* frame 0 is a short frame of one integrate slot that starts with every switch closed, so the
* operating point has no floating node. frames 1 and 2 follow at the real frame period, and the
* reset stays closed from the slot after each store until the next exposure starts.
vreset reset_drive 0 pwl(0 {vdd} 1.039u {vdd} 1.041u 0 8.079u 0 8.081u {vdd}
+ {read1-lead+1.039u} {vdd} {read1-lead+1.041u} 0 {read1+4.079u} 0 {read1+4.081u} {vdd}
+ {read2-lead+1.039u} {vdd} {read2-lead+1.041u} 0)
vreset_n reset_n_drive 0 pwl(0 0 1.039u 0 1.041u {vdd} 8.079u {vdd} 8.081u 0
+ {read1-lead+1.039u} 0 {read1-lead+1.041u} {vdd} {read1+4.079u} {vdd} {read1+4.081u} 0
+ {read2-lead+1.039u} 0 {read2-lead+1.041u} {vdd})
vstore store_drive 0 pwl(0 {vdd} 0.999u {vdd} 1.001u 0
+ {read0+2.079u} 0 {read0+2.081u} {vdd} {read0+2.999u} {vdd} {read0+3.001u} 0
+ {read1+2.079u} 0 {read1+2.081u} {vdd} {read1+2.999u} {vdd} {read1+3.001u} 0)
vstore_n store_n_drive 0 pwl(0 0 0.999u 0 1.001u {vdd}
+ {read0+2.079u} {vdd} {read0+2.081u} 0 {read0+2.999u} 0 {read0+3.001u} {vdd}
+ {read1+2.079u} {vdd} {read1+2.081u} 0 {read1+2.999u} 0 {read1+3.001u} {vdd})
vcomp comp_drive 0 pwl(0 {vdd} 1.039u {vdd} 1.041u 0
+ {read0+2.079u} 0 {read0+2.081u} {vdd} {read0+3.039u} {vdd} {read0+3.041u} 0
+ {read1+2.079u} 0 {read1+2.081u} {vdd} {read1+3.039u} {vdd} {read1+3.041u} 0)
vcomp_n comp_n_drive 0 pwl(0 0 1.039u 0 1.041u {vdd}
+ {read0+2.079u} {vdd} {read0+2.081u} 0 {read0+3.039u} 0 {read0+3.041u} {vdd}
+ {read1+2.079u} {vdd} {read1+2.081u} 0 {read1+3.039u} 0 {read1+3.041u} {vdd})
vsel sel_drive 0 pwl(0 {vdd} 1.079u {vdd} 1.081u 0
+ {read0-0.921u} 0 {read0-0.919u} {vdd} {read0+3.079u} {vdd} {read0+3.081u} 0
+ {read1-0.921u} 0 {read1-0.919u} {vdd} {read1+3.079u} {vdd} {read1+3.081u} 0
+ {read2-0.921u} 0 {read2-0.919u} {vdd})
vsel_n sel_n_drive 0 pwl(0 0 1.079u 0 1.081u {vdd}
+ {read0-0.921u} {vdd} {read0-0.919u} 0 {read0+3.079u} 0 {read0+3.081u} {vdd}
+ {read1-0.921u} {vdd} {read1-0.919u} 0 {read1+3.079u} 0 {read1+3.081u} {vdd}
+ {read2-0.921u} {vdd} {read2-0.919u} 0)
rreset reset_drive reset 2k
rreset_n reset_n_drive reset_n 2k
rstore store_drive store 2k
rstore_n store_n_drive store_n 2k
rcomp comp_drive comp 2k
rcomp_n comp_n_drive comp_n 2k
rsel sel_drive sel 2k
rsel_n sel_n_drive sel_n 2k

* light
* the still pixel sees a steady light of about 0.6 V of column signal over the exposure. the
* bottom pixel's light folds back below a set level, which holds its photodiode on the flat
* bottom of the transfer and clear of the kit diode's step near 0.1 V. that level is 0.45 V at
* the read of frame 1 and 0.4 V at the read of frame 2, so the slope between them shows that
* the bottom is flat.
iphoto_still iph_still 0 {i_still}
vbottom_level bottom_level 0 pwl(0 0.45 {read1+4.999u} 0.45 {read1+5.001u} 0.4)
bphoto_bottom iph_bottom 0 i={i_bottom*tanh((v(iph_bottom)-v(bottom_level))/0.1)}

xpixel_dark iph_dark cur_dark pre_dark reset reset_n store store_n comp comp_n sel sel_n vbn_dark vrst vdda 0 pixel
xcolumn_dark cur_dark pre_dark vbn_dark ib_dark vdda 0 column
xpixel_still iph_still cur_still pre_still reset reset_n store store_n comp comp_n sel sel_n vbn_still vrst vdda 0 pixel
xcolumn_still cur_still pre_still vbn_still ib_still vdda 0 column
xpixel_bottom iph_bottom cur_bottom pre_bottom reset reset_n store store_n comp comp_n sel sel_n vbn_bottom vrst vdda 0 pixel
xcolumn_bottom cur_bottom pre_bottom vbn_bottom ib_bottom vdda 0 column

.option method=gear reltol=1e-4

.save v(iph_dark) v(iph_bottom) v(cur_dark) v(pre_dark) v(cur_still) v(pre_still) v(cur_bottom)

.control
set noaskquit
let stop = read2 + 2.05u
tran 10n $&stop 0 2u

* col_cur when phi1 opens, col_pre at the strobe
let t_short = read0 + 1u
let t_cur = read2 + 1u
let t_pre = read2 + 1.999u
let t_raised = read1 + 1u
let short_dark = -99
let pd_dark = -99
let read_dark = -99
let read_still = -99
let stored_still = -99
let stored_dark = -99
let read_bottom = -99
let pd_bottom = -99
let raised_bottom = -99
let raised_pd = -99
meas tran short_dark find v(cur_dark) at=$&t_short
meas tran pd_dark find v(iph_dark) at=$&t_cur
meas tran read_dark find v(cur_dark) at=$&t_cur
meas tran read_still find v(cur_still) at=$&t_cur
meas tran stored_still find v(pre_still) at=$&t_pre
meas tran stored_dark find v(pre_dark) at=$&t_pre
meas tran read_bottom find v(cur_bottom) at=$&t_cur
meas tran pd_bottom find v(iph_bottom) at=$&t_cur
meas tran raised_bottom find v(cur_bottom) at=$&t_raised
meas tran raised_pd find v(iph_bottom) at=$&t_raised
let samples = vector(10)
let samples[0] = short_dark
let samples[1] = pd_dark
let samples[2] = read_dark
let samples[3] = read_still
let samples[4] = stored_still
let samples[5] = read_bottom
let samples[6] = pd_bottom
let samples[7] = raised_bottom
let samples[8] = raised_pd
let samples[9] = stored_dark

* figures default to failing values
let pd_dark_v = -99
let col_cur_dark_v = -99
let dark_drop_v = 99
let range_left_v = -99
let signal_v = -99
let still_d_mv = 1e6
let still_d_ratio = 1e6
let dark_d_mv = 1e6
let bottom_slope = 99
if vecmin(samples) < -98
  echo "error: a column line or photodiode was not sampled"
else
  let pd_dark_v = pd_dark
  let col_cur_dark_v = read_dark
  let dark_drop_v = short_dark - read_dark
  let range_left_v = read_dark - read_bottom
  let signal_v = read_dark - read_still
  let still_d_mv = 1e3 * (read_still - stored_still)
  let still_d_ratio = still_d_mv / (1e3 * signal_v)
  let dark_d_mv = 1e3 * (read_dark - stored_dark)
  let bottom_slope = (raised_bottom - read_bottom) / (raised_pd - pd_bottom)
end
let t_exposure_us = 1e6 * t_exposure
echo "t_exposure_us = $&t_exposure_us"
echo "col_cur_short_v = $&short_dark"
echo "pd_bottom_v = $&pd_bottom"
echo "col_cur_bottom_v = $&read_bottom"
echo "bottom_slope = $&bottom_slope"
echo "signal_v = $&signal_v"
echo "still_d_mv = $&still_d_mv"
echo "still_d_ratio = $&still_d_ratio"
echo "dark_d_mv = $&dark_d_mv"
echo "pd_dark_v = $&pd_dark_v"
echo "col_cur_dark_v = $&col_cur_dark_v"
echo "dark_drop_v = $&dark_drop_v"
echo "range_left_v = $&range_left_v"
.endc
.end
