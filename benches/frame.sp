pixel over two real frames with the exposure set by the photodiode reset

.param exposure=32
.param period=8.2m
.param read0=4u
.param read1={read0+period}
.param read2={read0+2*period}
.param t_exposure={3u+8u*exposure}
.param start1={read1-t_exposure+40n}
.param start2={read2-t_exposure+40n}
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
* frame 0 is a short frame of one integrate slot on bank a that starts with every switch closed,
* so the operating point has no floating node. frames 1 and 2 follow at the real frame period on
* banks b and a, and the reset stays closed from the middle of each read slot until the next exposure
* starts.
vreset reset_drive 0 pwl(0 {vdd} 1.039u {vdd} 1.041u 0 {read0+1.039u} 0 {read0+1.041u} {vdd}
+ {start1-1n} {vdd} {start1+1n} 0 {read1+1.039u} 0 {read1+1.041u} {vdd} {start2-1n} {vdd} {start2+1n} 0)
vreset_n reset_n_drive 0 pwl(0 0 1.039u 0 1.041u {vdd} {read0+1.039u} {vdd} {read0+1.041u} 0
+ {start1-1n} 0 {start1+1n} {vdd} {read1+1.039u} {vdd} {read1+1.041u} 0 {start2-1n} 0 {start2+1n} {vdd})
vstore_a store_a_drive 0 pwl(0 {vdd} 0.999u {vdd} 1.001u 0 {read0-0.921u} 0 {read0-0.919u} {vdd}
+ {read0+39n} {vdd} {read0+41n} 0 {read2-0.921u} 0 {read2-0.919u} {vdd} {read2+39n} {vdd} {read2+41n} 0)
vstore_a_n store_a_n_drive 0 pwl(0 0 0.999u 0 1.001u {vdd} {read0-0.921u} {vdd} {read0-0.919u} 0
+ {read0+39n} 0 {read0+41n} {vdd} {read2-0.921u} {vdd} {read2-0.919u} 0 {read2+39n} 0 {read2+41n} {vdd})
vstore_b store_b_drive 0 pwl(0 {vdd} 0.999u {vdd} 1.001u 0
+ {read1-0.921u} 0 {read1-0.919u} {vdd} {read1+39n} {vdd} {read1+41n} 0)
vstore_b_n store_b_n_drive 0 pwl(0 0 0.999u 0 1.001u {vdd}
+ {read1-0.921u} {vdd} {read1-0.919u} 0 {read1+39n} 0 {read1+41n} {vdd})
vcomp comp_drive 0 pwl(0 {vdd} 1.039u {vdd} 1.041u 0
+ {read0-0.921u} 0 {read0-0.919u} {vdd} {read0+79n} {vdd} {read0+81n} 0
+ {read1-0.921u} 0 {read1-0.919u} {vdd} {read1+79n} {vdd} {read1+81n} 0
+ {read2-0.921u} 0 {read2-0.919u} {vdd} {read2+79n} {vdd} {read2+81n} 0)
vcomp_n comp_n_drive 0 pwl(0 0 1.039u 0 1.041u {vdd}
+ {read0-0.921u} {vdd} {read0-0.919u} 0 {read0+79n} 0 {read0+81n} {vdd}
+ {read1-0.921u} {vdd} {read1-0.919u} 0 {read1+79n} 0 {read1+81n} {vdd}
+ {read2-0.921u} {vdd} {read2-0.919u} 0 {read2+79n} 0 {read2+81n} {vdd})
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
rstore_a store_a_drive store_a 2k
rstore_a_n store_a_n_drive store_a_n 2k
rstore_b store_b_drive store_b 2k
rstore_b_n store_b_n_drive store_b_n 2k
rcomp comp_drive comp 2k
rcomp_n comp_n_drive comp_n 2k
rsel sel_drive sel 2k
rsel_n sel_n_drive sel_n 2k

* light
* the still pixel sees a steady light of about 0.6 V of column signal over the exposure. the
* bottom pixel's light folds back below a set level, which holds its photodiode on the flat
* bottom of the transfer and clear of the kit diode's step near 0.1 V. that level is 0.45 V when
* frame 1 is taken and 0.4 V when frame 2 is taken, so the slope between them shows that the
* bottom is flat.
iphoto_still iph_still 0 {i_still}
vbottom_level bottom_level 0 pwl(0 0.45 {read1+4.999u} 0.45 {read1+5.001u} 0.4)
bphoto_bottom iph_bottom 0 i={i_bottom*tanh((v(iph_bottom)-v(bottom_level))/0.1)}

xpixel_dark iph_dark a_dark b_dark reset reset_n store_a store_a_n store_b store_b_n comp comp_n sel sel_n
+ vbn_dark vrst vdda 0 pixel
xcolumn_dark a_dark b_dark vbn_dark ib_dark vdda 0 column
xpixel_still iph_still a_still b_still reset reset_n store_a store_a_n store_b store_b_n comp comp_n sel sel_n
+ vbn_still vrst vdda 0 pixel
xcolumn_still a_still b_still vbn_still ib_still vdda 0 column
xpixel_bottom iph_bottom a_bottom b_bottom reset reset_n store_a store_a_n store_b store_b_n comp comp_n sel sel_n
+ vbn_bottom vrst vdda 0 pixel
xcolumn_bottom a_bottom b_bottom vbn_bottom ib_bottom vdda 0 column

.option method=gear reltol=1e-4

.save v(iph_dark) v(iph_bottom) v(a_dark) v(b_dark) v(a_still) v(b_still) v(a_bottom) v(b_bottom)

.control
set noaskquit
let stop = read2 + 2.05u
tran 10n $&stop 0 2u

* photodiodes as the store opens, the current line when phi1 opens and the previous line at the
* strobe; frame 2 is read on line a and frame 1 on line b
let t_short = read0 + 1u
let t_take = read2 + 40n
let t_cur = read2 + 1u
let t_pre = read2 + 1.999u
let t_raised_take = read1 + 40n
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
meas tran short_dark find v(a_dark) at=$&t_short
meas tran pd_dark find v(iph_dark) at=$&t_take
meas tran read_dark find v(a_dark) at=$&t_cur
meas tran read_still find v(a_still) at=$&t_cur
meas tran stored_still find v(b_still) at=$&t_pre
meas tran stored_dark find v(b_dark) at=$&t_pre
meas tran read_bottom find v(a_bottom) at=$&t_cur
meas tran pd_bottom find v(iph_bottom) at=$&t_take
meas tran raised_bottom find v(b_bottom) at=$&t_raised
meas tran raised_pd find v(iph_bottom) at=$&t_raised_take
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
let line_dark_v = -99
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
  let line_dark_v = read_dark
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
echo "line_short_v = $&short_dark"
echo "pd_bottom_v = $&pd_bottom"
echo "line_bottom_v = $&read_bottom"
echo "bottom_slope = $&bottom_slope"
echo "signal_v = $&signal_v"
echo "still_d_mv = $&still_d_mv"
echo "still_d_ratio = $&still_d_ratio"
echo "dark_d_mv = $&dark_d_mv"
echo "pd_dark_v = $&pd_dark_v"
echo "line_dark_v = $&line_dark_v"
echo "dark_drop_v = $&dark_drop_v"
echo "range_left_v = $&range_left_v"
.endc
.end
