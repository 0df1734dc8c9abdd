.subckt amplifier in out vref phi1 phi2 phi2_n g2_out g2_out_n g2_ref g2_ref_n g3_out g3_out_n g3_ref g3_ref_n ib vdda vss
xcomplement phi1 phi1_n vdda vss complement
xloop in out out vref phi1 phi1_n phi2 phi2_n g2_out g2_out_n g2_ref g2_ref_n g3_out g3_out_n g3_ref g3_ref_n ib vdda vss amplifier_loop
.ends amplifier
