still-scene D after a 50 mV vdda sag at each instant between store and read

.param frame=8u
.param i_still=225n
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
vreset reset_drive 0 pulse(0 {vdd} 4.079u 2n 2n 0.958u {frame})
vreset_n reset_n_drive 0 pulse({vdd} 0 4.079u 2n 2n 0.958u {frame})
vstore store_drive 0 pulse(0 {vdd} 2.079u 2n 2n 0.918u {frame})
vstore_n store_n_drive 0 pulse({vdd} 0 2.079u 2n 2n 0.918u {frame})
vcomp comp_drive 0 pulse(0 {vdd} 2.079u 2n 2n 0.958u {frame})
vcomp_n comp_n_drive 0 pulse({vdd} 0 2.079u 2n 2n 0.958u {frame})
vsel sel_drive 0 pulse({vdd} 0 3.079u 2n 2n 3.998u {frame})
vsel_n sel_n_drive 0 pulse(0 {vdd} 3.079u 2n 2n 3.998u {frame})
rreset reset_drive reset 2k
rreset_n reset_n_drive reset_n 2k
rstore store_drive store 2k
rstore_n store_n_drive store_n 2k
rcomp comp_drive comp 2k
rcomp_n comp_n_drive comp_n 2k
rsel sel_drive sel 2k
rsel_n sel_n_drive sel_n 2k

* the same photocurrent in every integrate slot, mid-range at the column
iphoto iph 0 pulse(0 {i_still} 6u 20n 20n 1.96u {frame})

xpixel iph col_cur col_pre reset reset_n store store_n comp comp_n sel sel_n vbn vrst vdda 0 pixel
xcolumn col_cur col_pre vbn ib vdda 0 column

.option method=gear reltol=1e-4

* start the photodiode at its reset level and the open hold node at a mid level, because a
* failed operating point turns into a transient one that leaves a leak on the hold node
.ic v(iph)=2.9 v(xpixel.hold)=2 v(xpixel.middle)=2

.save v(col_cur) v(col_pre)

.control
set noaskquit

* the read at 24 us compares the frame stored at 19 us. the sag falls after the store, in the
* reset, just after the exposure starts at 21.04 us, in mid exposure and just before the read.
let instants = vector(6)
let instants[0] = 1
let instants[1] = 19.2u
let instants[2] = 20.5u
let instants[3] = 21.2u
let instants[4] = 23u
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
  meas tran cur find v(col_cur) at=25.003u
  meas tran pre find v(col_pre) at=25.999u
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
