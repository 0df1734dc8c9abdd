.subckt column col_a col_b vbn ib vdda vss

* reference and pixel bias line
xdiode ib ib vss vss sg13_hv_nmos w=2u l=2u $ 2 uA reference for the pixel loads
xfilter ib vbn vss rppd w=0.5u l=5u $ about 3 kohm, keeps row-select kicks on vbn off the diode
xvbn_wire vbn vss cparasitic c=250f $ 2.5 mm of metal2
* the 63 idle pixel loads hold their drains at vss, so each gate adds its whole channel, about 1.8 pF in all
xrows_load idle_load vbn vss vss sg13_hv_nmos w=3u l=2u m=63 $ idle pixel loads, the pixel's size

* column current sources
xsink source_gate ib vss vss sg13_hv_nmos w=1u l=2u $ 1 uA into the pmos diode
xsource_diode source_gate source_gate vdda vdda sg13_hv_pmos w=2u l=2u $ 1 uA reference
xsource_a col_a source_filtered vdda vdda sg13_hv_pmos w=12u l=2u ng=3 $ 8 uA, saturated 0.3 v below vdda
xsource_b col_b source_filtered vdda vdda sg13_hv_pmos w=12u l=2u ng=3 $ matched to the line a source

* source gate filter
* the reference noise would otherwise reach both lines at eight times its current
xrfilter source_gate source_filtered vss rhigh w=0.5u l=110u $ 220 squares, 357 kohm at typical
xcfilter vdda source_filtered vdda vdda sg13_hv_pmos w=48u l=10u ng=6 $ about 1.9 pF in inversion, fingers and length at the kit's 10 um

* idle rows
* the 63 idle follower inputs have their gates at vss, the worst case for the line
* capacitance, because every idle channel is then inverted.
xrows_a idle_a_drain vss col_a col_a sg13_hv_pmos w=12u l=0.75u ng=2 m=63 $ idle inputs on col_a, the pixel's size
xrows_a_access idle_a_drain vss vss vss sg13_hv_nmos w=0.5u l=0.45u m=63 $ idle access switches, open
xrows_b idle_b_drain vss col_b col_b sg13_hv_pmos w=12u l=0.75u ng=2 m=63 $ idle inputs on col_b, the pixel's size
xrows_b_access idle_b_drain vss vss vss sg13_hv_nmos w=0.5u l=0.45u m=63 $ idle access switches, open

* wire and well loads
xa_wire col_a vss cparasitic c=450f $ 2.5 mm of metal2 and 64 follower wells
xb_wire col_b vss cparasitic c=450f $ 2.5 mm of metal2 and 64 follower wells

.ends column
