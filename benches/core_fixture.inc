.include $ROOT/cells/top/core.spice
* core with its level shifters, driven like the sequencer with a strobe every period; first edge at 5 us
xcore col_cur col_pre tp_cur tp_pre vref vth_h vth_l
+ en_cur en_cur_n en_pre en_pre_n en_tcur en_tcur_n en_tpre en_tpre_n
+ phi1 phi2 phi2_n g2_out g2_out_n g2_ref g2_ref_n g3_out g3_out_n g3_ref g3_ref_n
+ strobe strobe_n rst_n q_high q_low ib_buffer ib_amplifier ib_shift vdda vddd 0 core
xbias ibias ib_column ib_buffer ib_amplifier ib_shift vdda 0 bias
xcolumn_load ib_column 0 cparasitic c=10f
rcolumn_load ib_column 0 100k

* logic supply first, then the analog one
vdda vdda 0 pwl(0 0 0.5u 0 2.5u {vdd})
vddd vddd 0 pwl(0 0 0.2u {vdd_logic})
ibias_source vdda ibias 5u
ribias vdda ibias 10meg

* logic-level controls, 2 ns edges through 500 ohm, as the sequencer gives them
vphi1 l_phi1s 0 pulse(0 {vdd_logic} 5.08u 2n 2n 918n 2u)
vphi2 l_phi2s 0 pulse(0 {vdd_logic} 4.04u 2n 2n 998n 2u)
vstrobe l_strobes 0 pulse(0 {vdd_logic} 5u 2n 2n 998n 2u)
ven_tcur l_en_tcurs 0 pulse(0 {vdd_logic} 5.08u 2n 2n 958n 2u)
ven_tpre l_en_tpres 0 pulse(0 {vdd_logic} 4.08u 2n 2n 958n 2u)
vhigh l_highs 0 {vdd_logic}
* feedback groups 2 and 3 switched with group 1 at gain two (two = 1), reset to vref at gain ten
vgain_out l_gain_outs 0 pulse(0 {vdd_logic*two} 4.04u 2n 2n 998n 2u)
vgain_ref l_gain_refs 0 pulse({vdd_logic*(1-two)} {vdd_logic} 5.08u 2n 2n 918n 2u)
vrst l_rst_ns 0 pwl(0 0 4.5u 0 4.502u {vdd_logic})
rphi1 l_phi1s l_phi1 500
rphi2 l_phi2s l_phi2 500
rstrobe l_strobes l_strobe 500
ren_tcur l_en_tcurs l_en_tcur 500
ren_tpre l_en_tpres l_en_tpre 500
rhigh l_highs l_high 500
rlow 0 l_low 500
rgain_out l_gain_outs l_gain_out 500
rgain_ref l_gain_refs l_gain_ref 500
rrst l_rst_ns rst_n 500
xup_phi1 l_phi1 phi1 phi1_n vdda vddd 0 level_up
xup_phi2 l_phi2 phi2 phi2_n vdda vddd 0 level_up
xup_g2_out l_gain_out g2_out g2_out_n vdda vddd 0 level_up
xup_g2_ref l_gain_ref g2_ref g2_ref_n vdda vddd 0 level_up
xup_g3_out l_gain_out g3_out g3_out_n vdda vddd 0 level_up
xup_g3_ref l_gain_ref g3_ref g3_ref_n vdda vddd 0 level_up
xup_en_cur l_low en_cur en_cur_n vdda vddd 0 level_up
xup_en_pre l_low en_pre en_pre_n vdda vddd 0 level_up
xup_en_tcur l_en_tcur en_tcur en_tcur_n vdda vddd 0 level_up
xup_en_tpre l_en_tpre en_tpre en_tpre_n vdda vddd 0 level_up
xup_strobe l_strobe strobe strobe_n vdda vddd 0 level_up

* analog inputs ramp with vdda, so no junction is forward biased during power-up

* column lines parked at mid-range
vcolumn column_drive 0 pwl(0 0 0.5u 0 2.5u 2.0)
rcol_cur column_drive col_cur 10k
rcol_pre column_drive col_pre 10k
* line capacitance, as on a real column; a line with only junctions on it stopped some runs
xw_col_cur col_cur 0 cparasitic c=400f
xw_col_pre col_pre 0 cparasitic c=400f

* test pins through 10 kohm and 2 pF; tp_cur = tp_pre + difference
vtp_pre tp_pre_drive 0 pwl(0 0 0.5u 0 2.5u {level})
vdifference tp_cur_drive tp_pre_drive dc 0
rtp_cur tp_cur_drive tp_cur 10k
ctp_cur tp_cur 0 2p
rtp_pre tp_pre_drive tp_pre 10k
ctp_pre tp_pre 0 2p

* references through 1 kohm
vref_source vref_drive 0 pwl(0 0 0.5u 0 2.5u 1.1)
rvref vref_drive vref 1k
vth_h_source vth_h_drive 0 pwl(0 0 0.5u 0 2.5u {vth_high})
rvth_h vth_h_drive vth_h 1k
vth_l_source vth_l_drive 0 pwl(0 0 0.5u 0 2.5u {vth_low})
rvth_l vth_l_drive vth_l 1k

* damped trapezoidal steps as in the whole-circuit benches, at reltol 1e-4, because at 3e-4 and 1e-3
* some mismatch samples stopped at a strobe edge; ngspice's default gmin, because with 1e-15 one sample
* stopped at a strobe edge at a 20 ns longest step (design notes)
.option method=trap xmu=0.45 reltol=1e-4 klu
