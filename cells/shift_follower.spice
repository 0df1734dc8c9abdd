.subckt shift_follower in out ib vdda vss

* bias from ib, each pair at four times the first cut's area and the same w/l
xmb0 ib ib vss vss sg13_hv_nmos w=4u l=8u ng=1 $ 2 uA reference diode, 32 um2 for matching
xmb1 bias_p ib vss vss sg13_hv_nmos w=4u l=8u ng=1 $ 2 uA copy, 32 um2 for matching
xmb2 bias_p bias_p vdda vdda sg13_hv_pmos w=16u l=4u ng=2 $ one unit of the source, 64 um2 for matching, wide for low saturation voltage

* source gate filter
* the source noise goes straight to the comparator inputs, unscaled by the gain
xrfilter bias_p bias_f vss rhigh w=0.5u l=110u $ 220 squares, 357 kohm at typical
xcfilter vdda bias_f vdda vdda sg13_hv_pmos w=48u l=10u ng=6 $ 1.86 pF, with the 0.79 pF gate of xms a 168 kHz corner at typical

* follower in its own n-well
xms out bias_f vdda vdda sg13_hv_pmos w=64u l=4u ng=8 $ four units of xmb2, 8 uA within 0.25 v of vdda
xmf vss in out out sg13_hv_pmos w=48u l=2u ng=6 $ moderate inversion for an Id/gm of 94 mV, with a 0.79 v shift that keeps the comparators fast

xcw out vss cparasitic c=20f $ estimated wire to both comparators
.ends shift_follower
