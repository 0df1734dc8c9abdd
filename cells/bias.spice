.subckt bias ibias ib_column ib_buffer ib_amplifier ib_shift vdda vss

* reference, 5 uA from the ibias pin
xref ibias ibias vss vss sg13_hv_nmos w=10u l=8u ng=2 $ 80 um2 for matching with xsink

* 2 uA into the pmos master
xsink master ibias vss vss sg13_hv_nmos w=4u l=8u ng=1 $ 2 uA copy, 32 um2 for matching
xmaster master master vdda vdda sg13_hv_pmos w=12u l=8u ng=2 $ 96 um2 for matching with xout_shift

* 2 uA to each block, long channel for output resistance
* every copy has the master's size, so each block keeps the master's current
xout_column ib_column master vdda vdda sg13_hv_pmos w=12u l=8u ng=2 $ copy of the master
xout_buffer ib_buffer master vdda vdda sg13_hv_pmos w=12u l=8u ng=2 $ copy of the master
xout_amplifier ib_amplifier master vdda vdda sg13_hv_pmos w=12u l=8u ng=2 $ copy of the master
xout_shift ib_shift master vdda vdda sg13_hv_pmos w=12u l=8u ng=2 $ copy of the master, sets the follower's shift

.ends bias
