.subckt amplifier_loop in out drive vref phi1 phi1_n phi2 phi2_n g2_out g2_out_n g2_ref g2_ref_n g3_out g3_out_n g3_ref g3_ref_n ib vdda vss

* bias from ib
xmb0 ib ib vss vss sg13_hv_nmos w=2u l=4u ng=1 $ 2 uA reference diode, long for matching
xmb1 bias_p ib vss vss sg13_hv_nmos w=2u l=4u ng=1 $ 2 uA copy
xmb2 bias_p bias_p vdda vdda sg13_hv_pmos w=2u l=4u ng=1 $ 2 uA, one unit of the source
xmb3 casp ib vss vss sg13_hv_nmos w=2u l=4u ng=1 $ 2 uA copy
xmb4 casp casp vdda vdda sg13_hv_pmos w=0.6u l=4u ng=1 $ low w/l, casp near vdda/2 keeps xm4 0.45 v across
xmb5 casn bias_p vdda vdda sg13_hv_pmos w=2u l=4u ng=1 $ 2 uA copy
xmb6 casn casn vss vss sg13_hv_nmos w=0.5u l=4u ng=1 $ low w/l, casn near 1.2 v holds the input drain near 0.3 v

* source gate filter
* The noise of the bias chain modulates xm4 and is frozen on C_in at the end of phi1, so
* the source gate is filtered, the filter alone with its corner near 240 kHz at typical.
xrfilter bias_p bias_f vss rhigh w=0.5u l=110u $ 220 squares, 357 kohm at typical
xcfilter vdda bias_f vdda vdda sg13_hv_pmos w=24u l=20u ng=2 $ about 2 pF in inversion, kT/C under 50 uV

* cascoded inverter
* The nMOS cascode sits well below vdda/2, because its source must stay near 0.3 V
* for the output to reach 0.5 V.
xm4 source bias_f vdda vdda sg13_hv_pmos w=12u l=4u ng=6 $ six units, 12 uA
xm3 drive casp source vdda sg13_hv_pmos w=8u l=1u ng=2 $ cascode, wide for a low saturation voltage
xm2 drive casn fold vss sg13_hv_nmos w=6u l=1u ng=2 $ cascode, wide for a low saturation voltage
xm1 fold x vss vss sg13_hv_nmos w=6u l=2u ng=2 $ trip point near 0.9 v at 12 uA

* auto-zero switch and dummy
* The dummy is 0.6 of the switch width rather than half, because more than half of the
* switch charge lands on x. The rest level then stays within 1.2 mV of vref.
xmaz x phi1 drive vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ short, settles the 0.8 pF input node in 20 ns
xmazd x phi1_n x vss sg13_hv_nmos w=0.34u l=0.45u ng=1 $ tuned on the rest level

* capacitors of half units, top plates on x
xcin1 x in cap_cmim w=4u l=4u $ half unit, 25 fF
xcin2 x in cap_cmim w=4u l=4u $ half unit, 25 fF
xcin3 x in cap_cmim w=4u l=4u $ half unit, 25 fF
xcin4 x in cap_cmim w=4u l=4u $ half unit, 25 fF
xcin5 x in cap_cmim w=4u l=4u $ half unit, 25 fF
xcin6 x in cap_cmim w=4u l=4u $ half unit, 25 fF
xcin7 x in cap_cmim w=4u l=4u $ half unit, 25 fF
xcin8 x in cap_cmim w=4u l=4u $ half unit, 25 fF
xcin9 x in cap_cmim w=4u l=4u $ half unit, 25 fF
xcin10 x in cap_cmim w=4u l=4u $ half unit, 25 fF
xcin11 x in cap_cmim w=4u l=4u $ half unit, 25 fF
xcin12 x in cap_cmim w=4u l=4u $ half unit, 25 fF
xcin13 x in cap_cmim w=4u l=4u $ half unit, 25 fF
xcin14 x in cap_cmim w=4u l=4u $ half unit, 25 fF
xcin15 x in cap_cmim w=4u l=4u $ half unit, 25 fF
xcin16 x in cap_cmim w=4u l=4u $ half unit, 25 fF
xcin17 x in cap_cmim w=4u l=4u $ half unit, 25 fF
xcin18 x in cap_cmim w=4u l=4u $ half unit, 25 fF
xcin19 x in cap_cmim w=4u l=4u $ half unit, 25 fF
xcin20 x in cap_cmim w=4u l=4u $ half unit, 25 fF

* feedback group 1, always selected
xcf1a x plate1 cap_cmim w=4u l=4u $ half unit, 25 fF
xcf1b x plate1 cap_cmim w=4u l=4u $ half unit, 25 fF
xs1on out phi2 plate1 vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ series with 50 fF, ron is no concern
xs1op out phi2_n plate1 vdda sg13_hv_pmos w=0.6u l=0.45u ng=1 $ passes the top of the output range
xs1rn vref phi1 plate1 vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ reset to vref
xs1rp vref phi1_n plate1 vdda sg13_hv_pmos w=0.6u l=0.45u ng=1 $ reset to vref

* feedback group 2
xcf2a x plate2 cap_cmim w=4u l=4u $ half unit, 25 fF
xcf2b x plate2 cap_cmim w=4u l=4u $ half unit, 25 fF
xs2on out g2_out plate2 vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ as group 1
xs2op out g2_out_n plate2 vdda sg13_hv_pmos w=0.6u l=0.45u ng=1 $ as group 1
xs2rn vref g2_ref plate2 vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ as group 1
xs2rp vref g2_ref_n plate2 vdda sg13_hv_pmos w=0.6u l=0.45u ng=1 $ as group 1

* feedback group 3
xcf3a x plate3 cap_cmim w=4u l=4u $ half unit, 25 fF
xcf3b x plate3 cap_cmim w=4u l=4u $ half unit, 25 fF
xcf3c x plate3 cap_cmim w=4u l=4u $ half unit, 25 fF
xcf3d x plate3 cap_cmim w=4u l=4u $ half unit, 25 fF
xcf3e x plate3 cap_cmim w=4u l=4u $ half unit, 25 fF
xcf3f x plate3 cap_cmim w=4u l=4u $ half unit, 25 fF
xs3on out g3_out plate3 vss sg13_hv_nmos w=1.2u l=0.45u ng=1 $ twice the group 1 width for three times its capacitance
xs3op out g3_out_n plate3 vdda sg13_hv_pmos w=1.2u l=0.45u ng=1 $ twice the group 1 width for three times its capacitance
xs3rn vref g3_ref plate3 vss sg13_hv_nmos w=1.2u l=0.45u ng=1 $ twice the group 1 width for three times its capacitance
xs3rp vref g3_ref_n plate3 vdda sg13_hv_pmos w=1.2u l=0.45u ng=1 $ twice the group 1 width for three times its capacitance

.ends amplifier_loop
