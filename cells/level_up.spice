.subckt level_up in out out_n vdda vddd vss

* input phases at the logic supply
xinv in_n in vddd vss sg13g2_inv_1

* cross-coupled pair
* pull-downs must win over the loads at 1.08 V gate drive, cold, slow
xpull_n node_n in vss vss sg13_hv_nmos w=2u l=0.45u
xpull node in_n vss vss sg13_hv_nmos w=2u l=0.45u
* long-channel loads, weak so the fight ends fast at 3.6 V
xload_n node_n node vdda vdda sg13_hv_pmos w=0.3u l=2u
xload node node_n vdda vdda sg13_hv_pmos w=0.3u l=2u

* output inverters, sized for switch gates of a few fF
xdrv_p out node_n vdda vdda sg13_hv_pmos w=2u l=0.4u
xdrv_n out node_n vss vss sg13_hv_nmos w=1u l=0.45u
xdrvb_p out_n node vdda vdda sg13_hv_pmos w=2u l=0.4u
xdrvb_n out_n node vss vss sg13_hv_nmos w=1u l=0.45u

.ends level_up
