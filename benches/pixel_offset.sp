pixel and column offset between col_cur and col_pre for a still scene

.param frame=8u
.param i_still=225n

vanalog vdda 0 {vdd}
vreset_level reset_level 0 2.9
rreset_level reset_level vrst 1k

* bias from the 5 uA reference, with the other blocks' outputs terminated
ibias_source vdda ibias 5u
ribias vdda ibias 10meg
xbias ibias ib_column ib_buffer ib_amplifier ib_shift vdda 0 bias
rbuffer_load ib_buffer 0 100k
ramplifier_load ib_amplifier 0 100k
rshift_load ib_shift 0 100k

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

* mux enables: col_cur while clk is high, col_pre while it is low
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

* the same photocurrent in every integrate slot, mid-range at the column
iphoto iph 0 pulse(0 {i_still} 6u 20n 20n 1.96u {frame})

xpixel iph col_cur col_pre reset reset_n store store_n comp comp_n sel sel_n vbn vrst vdda 0 pixel
xcolumn col_cur col_pre vbn ib_column vdda 0 column
xmux col_cur col_pre tp_cur tp_pre buffer_in en_cur en_cur_n en_pre en_pre_n en_test en_test_n en_test en_test_n vdda 0 mux
xbuffer_in buffer_in 0 cparasitic c=100f

.option method=gear reltol=1e-4

* start the photodiode at its reset level and the open hold node at a mid level, because a
* failed operating point turns into a transient one that leaves a leak on the hold node
.ic v(iph)=2.9 v(xpixel.hold)=2 v(xpixel.middle)=2

.save v(col_cur) v(col_pre)

.control
set noaskquit
tran 10n 26.1u

* frames 2 and 3 read a level stored from the same photocurrent
* col_cur is taken as phi1 opens and col_pre at the strobe
let d = vector(2)
let k = 0
while k lt 2
  let read = (k + 2) * 8u
  let t_cur = read + 1.003u
  let t_pre = read + 1.999u
  let cur = -99
  let pre = -99
  meas tran cur find v(col_cur) at=$&t_cur
  meas tran pre find v(col_pre) at=$&t_pre
  if cur lt -98 or pre lt -98
    echo "error: column lines not sampled at $&t_cur and $&t_pre"
  end
  let d[k] = 1e3 * (cur - pre)
  let k = k + 1
end

let d_mv = d[1]
let repeat_mv = d[1] - d[0]
echo "col_cur_v = $&cur"
echo "col_pre_v = $&pre"
echo "repeat_mv = $&repeat_mv"
echo "d_mv = $&d_mv"
.endc
.end
