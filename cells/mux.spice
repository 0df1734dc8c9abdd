.subckt mux col_cur col_pre tp_cur tp_pre out en_cur en_cur_n en_pre en_pre_n en_tcur en_tcur_n en_tpre en_tpre_n vdda vss

* column lines
xcur_n col_cur en_cur out vss sg13_hv_nmos w=2u l=0.45u $ carries the low half, 3 kohm worst at slow with the pmos
xcur_p col_cur en_cur_n out vdda sg13_hv_pmos w=4u l=0.45u $ carries the high half up to 2.85 v
xpre_n col_pre en_pre out vss sg13_hv_nmos w=2u l=0.45u $ matched to the col_cur gate
xpre_p col_pre en_pre_n out vdda sg13_hv_pmos w=4u l=0.45u $ matched to the col_cur gate

* test pins
xtcur_n tp_cur en_tcur out vss sg13_hv_nmos w=2u l=0.45u $ same gate as the column path
xtcur_p tp_cur en_tcur_n out vdda sg13_hv_pmos w=4u l=0.45u $ same gate as the column path
xtpre_n tp_pre en_tpre out vss sg13_hv_nmos w=2u l=0.45u $ same gate as the column path
xtpre_p tp_pre en_tpre_n out vdda sg13_hv_pmos w=4u l=0.45u $ same gate as the column path

.ends mux
