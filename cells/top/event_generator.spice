.include $ROOT/cells/top/core.spice

.subckt event_generator clk rst_n gain0 gain1 test frame_start exposure0 exposure1 exposure2 exposure3
+ exposure4 exposure5 tp_pre tp_cur vth_h vth_l ibias vref vrst iph evt_high evt_low vdda vddd vss

xpixel iph col_a col_b reset reset_n store_a store_a_n store_b store_b_n comp comp_n sel sel_n vbn vrst vdda vss pixel
xcolumn col_a col_b vbn ib_column vdda vss column
xbias ibias ib_column ib_buffer ib_amplifier ib_shift vdda vss bias

xcore col_a col_b tp_cur tp_pre vref vth_h vth_l
+ en_a en_a_n en_b en_b_n en_tcur en_tcur_n en_tpre en_tpre_n
+ phi1 phi2 phi2_n g2_out g2_out_n g2_ref g2_ref_n g3_out g3_out_n g3_ref g3_ref_n
+ strobe strobe_n rst_n q_high q_low ib_buffer ib_amplifier ib_shift vdda vddd vss core

* delayed clocks for the sequencer's edge gaps
xdelay clk clk_d1 clk_d2 vddd vss delay

* sequencer, co-simulated
aseq_in [clk clk_d1 clk_d2 rst_n gain1 gain0 test frame_start exposure5 exposure4 exposure3 exposure2
+ exposure1 exposure0 q_high q_low]
+ [d_clk d_clk_d1 d_clk_d2 d_rst_n d_gain1 d_gain0 d_test d_frame_start d_exposure5 d_exposure4
+ d_exposure3 d_exposure2 d_exposure1 d_exposure0 d_q_high d_q_low] logic_in
aseq [d_clk d_clk_d1 d_clk_d2 d_rst_n d_gain1 d_gain0 d_test d_frame_start d_exposure5 d_exposure4
+ d_exposure3 d_exposure2 d_exposure1 d_exposure0 d_q_high d_q_low]
+ [d_phi1 d_phi2 d_g2_out d_g2_ref d_g3_out d_g3_ref d_en_a d_en_b d_en_tcur d_en_tpre
+ d_strobe d_reset d_store_a d_store_b d_comp d_sel d_evt_high d_evt_low] sequencer_logic
aseq_out [d_phi1 d_phi2 d_g2_out d_g2_ref d_g3_out d_g3_ref d_en_a d_en_b d_en_tcur d_en_tpre
+ d_strobe d_reset d_store_a d_store_b d_comp d_sel d_evt_high d_evt_low]
+ [l_phi1 l_phi2 l_g2_out l_g2_ref l_g3_out l_g3_ref l_en_a l_en_b l_en_tcur l_en_tpre
+ l_strobe l_reset l_store_a l_store_b l_comp l_sel l_evt_high l_evt_low] logic_out
.model logic_in adc_bridge(in_low={vdd_logic/2} in_high={vdd_logic/2} rise_delay=1p fall_delay=1p)
.model logic_out dac_bridge(out_low=0 out_high={vdd_logic} out_undef=0 t_rise=1n t_fall=1n)
* ngspice lowercases this path, so the compiled sequencer is copied into each run folder and named
* relative to it; an absolute path with capitals loads nothing and leaves every switch idle
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["sequencer.vvp"]

* event outputs through kit buffers
xdrive_evt_high evt_high l_evt_high vddd vss sg13g2_buf_2
xdrive_evt_low evt_low l_evt_low vddd vss sg13g2_buf_2

* switch controls to 3.3 V
xup_phi1 l_phi1 phi1 phi1_n vdda vddd vss level_up
xup_phi2 l_phi2 phi2 phi2_n vdda vddd vss level_up
xup_g2_out l_g2_out g2_out g2_out_n vdda vddd vss level_up
xup_g2_ref l_g2_ref g2_ref g2_ref_n vdda vddd vss level_up
xup_g3_out l_g3_out g3_out g3_out_n vdda vddd vss level_up
xup_g3_ref l_g3_ref g3_ref g3_ref_n vdda vddd vss level_up
xup_en_a l_en_a en_a en_a_n vdda vddd vss level_up
xup_en_b l_en_b en_b en_b_n vdda vddd vss level_up
xup_en_tcur l_en_tcur en_tcur en_tcur_n vdda vddd vss level_up
xup_en_tpre l_en_tpre en_tpre en_tpre_n vdda vddd vss level_up
xup_strobe l_strobe strobe strobe_n vdda vddd vss level_up
xup_reset l_reset reset reset_n vdda vddd vss level_up
xup_store_a l_store_a store_a store_a_n vdda vddd vss level_up
xup_store_b l_store_b store_b store_b_n vdda vddd vss level_up
xup_comp l_comp comp comp_n vdda vddd vss level_up
xup_sel l_sel sel sel_n vdda vddd vss level_up

* estimated wire loads of the control lines
xw_phi1 phi1 vss cparasitic c=15f
xw_phi2 phi2 vss cparasitic c=15f
xw_strobe strobe vss cparasitic c=15f
xw_en_a en_a vss cparasitic c=10f
xw_en_b en_b vss cparasitic c=10f

.ends event_generator
