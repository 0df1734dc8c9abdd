.subckt bias ibias ib_column ib_buffer ib_amplifier ib_shift vdda vss

* reference, 5 uA from the ibias pin
xref ibias ibias vss vss sg13_hv_nmos w=5u l=4u

* 2 uA into the pmos master
xsink master ibias vss vss sg13_hv_nmos w=2u l=4u
xmaster master master vdda vdda sg13_hv_pmos w=6u l=4u

* 2 uA to each block, long channel for output resistance
xout_column ib_column master vdda vdda sg13_hv_pmos w=6u l=4u
xout_buffer ib_buffer master vdda vdda sg13_hv_pmos w=6u l=4u
xout_amplifier ib_amplifier master vdda vdda sg13_hv_pmos w=6u l=4u
xout_shift ib_shift master vdda vdda sg13_hv_pmos w=6u l=4u

.ends bias
