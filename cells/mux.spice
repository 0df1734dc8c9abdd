.subckt mux col_a col_b tp_cur tp_pre out en_a en_a_n en_b en_b_n en_tcur en_tcur_n en_tpre en_tpre_n vdda vss

* column lines
xa_n col_a en_a out vss sg13_hv_nmos w=2u l=0.45u $ carries the low half, 3 kohm worst at slow with the pmos
xa_p col_a en_a_n out vdda sg13_hv_pmos w=4u l=0.45u $ carries the high half up to 2.85 v
xb_n col_b en_b out vss sg13_hv_nmos w=2u l=0.45u $ matched to the line a gate
xb_p col_b en_b_n out vdda sg13_hv_pmos w=4u l=0.45u $ matched to the line a gate

* test pins
xtcur_n tp_cur en_tcur out vss sg13_hv_nmos w=2u l=0.45u $ same gate as the column path
xtcur_p tp_cur en_tcur_n out vdda sg13_hv_pmos w=4u l=0.45u $ same gate as the column path
xtpre_n tp_pre en_tpre out vss sg13_hv_nmos w=2u l=0.45u $ same gate as the column path
xtpre_p tp_pre en_tpre_n out vdda sg13_hv_pmos w=4u l=0.45u $ same gate as the column path

.ends mux
