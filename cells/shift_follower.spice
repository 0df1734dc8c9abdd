.subckt shift_follower in out ib vdda vss

* bias from ib
xmb0 ib ib vss vss sg13_hv_nmos w=2u l=4u ng=1 $ 2 uA reference diode
xmb1 bias_p ib vss vss sg13_hv_nmos w=2u l=4u ng=1 $ 2 uA copy
xmb2 bias_p bias_p vdda vdda sg13_hv_pmos w=8u l=2u ng=1 $ one unit of the source, wide for low saturation voltage

* source gate filter
* the source noise goes straight to the comparator inputs, unscaled by the gain
xrfilter bias_p bias_f vss rhigh w=0.5u l=110u $ 300 kohm, 220 squares
xcfilter vdda bias_f vdda vdda sg13_hv_pmos w=24u l=20u ng=2 $ about 2 pF in inversion

* follower in its own n-well
xms out bias_f vdda vdda sg13_hv_pmos w=32u l=2u ng=4 $ four units, 8 uA within 0.25 v of vdda
xmf vss in out out sg13_hv_pmos w=12u l=2u ng=2 $ 0.95 v shift at 8 uA, long for matching

xcw out vss cparasitic c=20f $ estimated wire to both comparators
.ends shift_follower
