.subckt pixel iph col_a col_b reset reset_n store_a store_a_n store_b store_b_n comp comp_n sel sel_n vbn vrst vdda vss

* photodiode and reset
* the kit junction carries a fixed reverse current (0.35 nA at 2.9 V and 27 C, 1.1 nA at 85 C)
* whatever its area, so the diode is made large to slow that drift.
* the reset level comes from the quiet vrst line and the hold capacitors sit on vss, so
* no frame is referred to vdda.
xpd vss iph dantenna w=30u l=30u $ 900 um2 n+ junction, about 540 fF at 2.9 v
xreset iph reset_n vrst vdda sg13_hv_pmos w=1u l=0.45u $ resets 540 fF from ground to vrst inside the 960 ns window

* source follower with row select and load
xfollow vdda iph follow vss sg13_hv_nmos w=1u l=1u $ 3 uA near weak inversion, keeps the photodiode range above 1.1 v
xselect follow sel load vss sg13_hv_nmos w=0.5u l=0.45u $ a few mV at 3 uA
xload load vbn vss vss sg13_hv_nmos w=3u l=2u $ 1.5 times the column diode, 3 uA

* sample and hold, two banks
* the frame just taken and the frame before it sit on the two hold capacitors in turn, so a frame
* is read from the same capacitor that keeps it for the next read, and both frames pass the same
* switches. comp is a series nmos switch between the follower and both store switches. A store
* switch opens first and isolates its hold node while comp still ties its other side to the driven
* follower output, then comp opens 40 ns later, so its own charge never reaches a hold node.
xcomp follow comp middle vss sg13_hv_nmos w=0.3u l=0.45u $ low resistance, its charge stays off the hold nodes
xstore_a middle store_a hold_a vss sg13_hv_nmos w=0.3u l=0.45u $ the kit's narrowest, for the least charge and junction leak
xstore_b middle store_b hold_b vss sg13_hv_nmos w=0.3u l=0.45u $ matched to bank a
xhold_a hold_a vss cap_cmim w=13.4u l=13.4u $ 270 fF, linear over the held range, sets the pedestal and the droop
xhold_b hold_b vss cap_cmim w=13.4u l=13.4u $ matched to bank a

* column follower inputs with row access
* the 63 idle rows repeat these inputs on each line, which only the column source pulls up.
* larger gates would leave a dark level taken after a bright one unsettled when its store opens.
xa_in a_drain hold_a col_a col_a sg13_hv_pmos w=12u l=0.75u ng=2 $ 9 um2 for the still-scene offset, w/l of 16 for weak inversion at 8 uA
xa_access a_drain sel vss vss sg13_hv_nmos w=0.5u l=0.45u $ drain near ground at 8 uA
xb_in b_drain hold_b col_b col_b sg13_hv_pmos w=12u l=0.75u ng=2 $ matched to bank a
xb_access b_drain sel vss vss sg13_hv_nmos w=0.5u l=0.45u $ matched to bank a

.ends pixel
