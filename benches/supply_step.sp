still-scene D after a 50 mV vdda sag at each instant between store and read

.param frame=8u
.param i_still=150n
.param sag=50m
.param t_sag=1
.csparam sag={sag}

* vdda from a 1 ohm source whose sag has a 10 ns edge and lasts past the read
vsupply supply 0 pwl(0 {vdd} {t_sag} {vdd} {t_sag+10n} {vdd-sag})
rsupply supply vdda 1
vreset_level reset_level 0 2.9
rreset_level reset_level vrst 1k

* bias
iib vdda ib 2u
rib vdda ib 10meg

* pixel controls at the sequencer's times, 2 ns edges through 2 kohm
* every switch starts closed, so the operating point has no floating node. reads follow every
* 8 us, on bank b at 0 and 16 us and on bank a at 8 and 24 us.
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

* steady light, mid-range at the column
iphoto iph 0 {i_still}

xpixel iph col_a col_b reset reset_n store_a store_a_n store_b store_b_n comp comp_n sel sel_n vbn vrst vdda 0 pixel
xcolumn col_a col_b vbn ib vdda 0 column

* reltol 1e-6, because at 1e-4 the step error moved D by up to 0.2 mV, as much as a sag does
.option method=gear reltol=1e-6

.save v(col_a) v(col_b)

.control
set noaskquit

* the read at 24 us on bank a compares the frame taken on bank b at 16.04 us. the sag falls
* after that store, in the reset, just after the exposure starts at 21.04 us, in mid exposure
* and just before phi1 opens.
let instants = vector(6)
let instants[0] = 1
let instants[1] = 16.24u
let instants[2] = 20.5u
let instants[3] = 21.2u
let instants[4] = 22.5u
let instants[5] = 24.8u
let d = vector(6)
let shift = vector(6)
let fail = 0
let k = 0
while k < 6
  let t_sag = instants[k]
  alterparam t_sag = $&t_sag
  reset
  tran 10n 26.05u
  let cur = -99
  let pre = -99
  meas tran cur find v(col_a) at=25.003u
  meas tran pre find v(col_b) at=25.999u
  if cur < -98 or pre < -98
    echo "error: column lines not sampled with the sag at $&t_sag"
    let fail = 1
  end
  let d[k] = 1e3 * (cur - pre)
  let k = k + 1
end

* D shift in mV for each 100 mV of sag
let shift = (d - d[0]) * 0.1 / sag
if fail = 1
  let shift = 1e6 + 0 * shift
end
let d_mv = d[0]
let shift_after_store = shift[1]
let shift_reset = shift[2]
let shift_exposure_start = shift[3]
let shift_mid_exposure = shift[4]
let shift_before_read = shift[5]
let worst_shift = vecmax(abs(shift))
echo "d_mv = $&d_mv"
echo "shift_after_store = $&shift_after_store"
echo "shift_reset = $&shift_reset"
echo "shift_exposure_start = $&shift_exposure_start"
echo "shift_mid_exposure = $&shift_mid_exposure"
echo "shift_before_read = $&shift_before_read"
echo "worst_shift = $&worst_shift"
.endc
.end
