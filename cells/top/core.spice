.include $ROOT/cells/top/buffer.spice
.include $ROOT/cells/top/amplifier.spice

.subckt core col_a col_b tp_cur tp_pre vref vth_h vth_l
+ en_a en_a_n en_b en_b_n en_tcur en_tcur_n en_tpre en_tpre_n
+ phi1 phi2 phi2_n g2_out g2_out_n g2_ref g2_ref_n g3_out g3_out_n g3_ref g3_ref_n
+ strobe strobe_n rst_n q_high q_low ib_buffer ib_amplifier ib_shift vdda vddd vss

xmux col_a col_b tp_cur tp_pre buffer_in en_a en_a_n en_b en_b_n
+ en_tcur en_tcur_n en_tpre en_tpre_n vdda vss mux
xbuffer buffer_in amplifier_in ib_buffer vdda vss buffer
xamplifier amplifier_in amplifier_out vref phi1 phi2 phi2_n
+ g2_out g2_out_n g2_ref g2_ref_n g3_out g3_out_n g3_ref g3_ref_n ib_amplifier vdda vss amplifier
xshift amplifier_out shifted ib_shift vdda vss shift_follower

* evt_high: shifted above vth_h; evt_low: shifted below vth_l
xcompare_high shifted vth_h strobe strobe_n rst_n q_high vdda vddd vss comparator
xcompare_low vth_l shifted strobe strobe_n rst_n q_low vdda vddd vss comparator

* estimated wire load of the follower output
xw_shifted shifted vss cparasitic c=30f

.ends core
