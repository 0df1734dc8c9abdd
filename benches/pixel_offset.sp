pixel and column offset between the two hold banks for a still scene

.param frame=8u
.param i_still=150n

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

* steady light, mid-range at the column
iphoto iph 0 {i_still}

xpixel iph col_a col_b reset reset_n store_a store_a_n store_b store_b_n comp comp_n sel sel_n vbn vrst vdda 0 pixel
xcolumn col_a col_b vbn ib_column vdda 0 column
xmux col_a col_b tp_cur tp_pre buffer_in en_a en_a_n en_b en_b_n en_test en_test_n en_test en_test_n vdda 0 mux
xbuffer_in buffer_in 0 cparasitic c=100f

.option method=gear reltol=1e-4

.save v(col_a) v(col_b)

.control
set noaskquit
tran 10n 26.1u

* the current line as phi1 opens, the other line at the strobe
let a_16 = -99
let b_16 = -99
let a_24 = -99
let b_24 = -99
meas tran b_16 find v(col_b) at=17.003u
meas tran a_16 find v(col_a) at=17.999u
meas tran a_24 find v(col_a) at=25.003u
meas tran b_24 find v(col_b) at=25.999u
let d_mv = 1e6
let d_b_mv = 1e6
if a_16 < -98 or b_16 < -98 or a_24 < -98 or b_24 < -98
  echo "error: column lines not sampled"
else
  let d_b_mv = 1e3 * (b_16 - a_16)
  let d_mv = 1e3 * (a_24 - b_24)
end
echo "col_a_v = $&a_24"
echo "col_b_v = $&b_24"
echo "d_b_mv = $&d_b_mv"
echo "d_mv = $&d_mv"
.endc
.end
