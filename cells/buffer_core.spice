.subckt buffer_core inp inn out ib vdda vss

* bias reference
xref ib ib vss vss sg13_hv_nmos w=8u l=4u ng=2 $ 2 uA at 1 uA/sq, long for matching
xsink_tail ptail ib vss vss sg13_hv_nmos w=4u l=4u ng=1 $ 1 uA copy
xdiode_tail ptail ptail vdda vdda sg13_hv_pmos w=5u l=2u ng=1 $ 1 uA, one eighth of the tail
xsink_source psrc ib vss vss sg13_hv_nmos w=4u l=4u ng=1 $ 1 uA copy
xdiode_source psrc psrc vdda vdda sg13_hv_pmos w=2u l=2u ng=1 $ 1 uA, one eighth of a summing source
xsink_pcas pcas ib vss vss sg13_hv_nmos w=2u l=4u ng=1 $ 0.5 uA copy
xdiode_pcas pcas pcas vdda vdda sg13_hv_pmos w=0.5u l=5u ng=1 $ low w/l sets the summing source drain 0.45 v below vdda
xfeed_ncas ncas ptail vdda vdda sg13_hv_pmos w=2.5u l=2u ng=1 $ 0.5 uA copy
xdiode_ncas ncas ncas vss vss sg13_hv_nmos w=0.5u l=24u ng=1 $ low w/l sets the mirror drains 0.45 v above vss
xfeed_switch swref ptail vdda vdda sg13_hv_pmos w=2.5u l=2u ng=1 $ 0.5 uA copy
xswitch_upper swref swref swmid vss sg13_hv_nmos w=3u l=2u ng=1 $ two gate drops put the handover near 1.5 v
xswitch_lower swmid swmid vss vss sg13_hv_nmos w=3u l=2u ng=1 $ 0.3 uA/sq

* class-ab gate references
xfeed_nab nab ptail vdda vdda sg13_hv_pmos w=5u l=2u ng=1 $ 1 uA copy
xnab_upper nab nab nabm vss sg13_hv_nmos w=6.4u l=0.5u ng=1 $ replica of the floating nmos at 1 uA
xnab_lower nabm nabm vss vss sg13_hv_nmos w=1u l=1u ng=1 $ one tenth of the output nmos
xsink_pab pab ib vss vss sg13_hv_nmos w=4u l=4u ng=1 $ 1 uA copy
xpab_lower pab pab pabm vdda sg13_hv_pmos w=6.4u l=0.5u ng=1 $ replica of the floating pmos at 1 uA
xpab_upper pabm pabm vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1 $ one tenth of the output pmos

* pmos input pair and current switch
xtail psource ptail vdda vdda sg13_hv_pmos w=40u l=2u ng=8 $ 8 uA, 0.2 v drop
xinp_p bot1 inp psource vdda sg13_hv_pmos w=120u l=0.5u ng=10 $ weak inversion, gm matches the nmos pair
xinn_p bot2 inn psource vdda sg13_hv_pmos w=120u l=0.5u ng=10 $ weak inversion, gm matches the nmos pair
xswitch nswitch swref psource vdda sg13_hv_pmos w=120u l=0.5u ng=10 $ same density as the pair
xswitch_diode nswitch nswitch vss vss sg13_hv_nmos w=20u l=2u ng=10 $ takes the whole tail above the handover
xtail_n nsource nswitch vss vss sg13_hv_nmos w=20u l=2u ng=10 $ 1:1, weak inversion keeps the summed gm flat

* nmos input pair
xinp_n top1 inp nsource vss sg13_hv_nmos w=40u l=1u ng=4 $ weak inversion at 4 uA
xinn_n top2 inn nsource vss sg13_hv_nmos w=40u l=1u ng=4 $ weak inversion at 4 uA

* folded summing stage
xsource1 top1 psrc vdda vdda sg13_hv_pmos w=16u l=2u ng=8 $ 8 uA, 0.3 v overdrive
xsource2 top2 psrc vdda vdda sg13_hv_pmos w=16u l=2u ng=8 $ 8 uA, 0.3 v overdrive
xcascode_p1 gp pcas top1 vdda sg13_hv_pmos w=14u l=0.5u ng=2 $ moderate inversion
xcascode_p2 mid2 pcas top2 vdda sg13_hv_pmos w=14u l=0.5u ng=2 $ moderate inversion
xfloat_p mid2 pab mirror vdda sg13_hv_pmos w=5u l=0.5u ng=1 $ level shift on the class-ab gates, keeps the cascode saturated
xfloat_n mid2 nab mirror vss sg13_hv_nmos w=5u l=0.5u ng=1 $ level shift on the class-ab gates
xcascode_n1 gn ncas bot1 vss sg13_hv_nmos w=10u l=1u ng=2 $ moderate inversion
xcascode_n2 mirror ncas bot2 vss sg13_hv_nmos w=10u l=1u ng=2 $ moderate inversion
xmirror1 bot1 mirror vss vss sg13_hv_nmos w=4u l=1.6u ng=2 $ up to 14 uA, short to keep the mirror pole high
xmirror2 bot2 mirror vss vss sg13_hv_nmos w=4u l=1.6u ng=2 $ up to 14 uA, short to keep the mirror pole high

* floating class-ab control
xab_p gp pab gn vdda sg13_hv_pmos w=20u l=0.5u ng=2 $ weak inversion, so the quiescent current moves little with the branch current
xab_n gp nab gn vss sg13_hv_nmos w=20u l=0.5u ng=2 $ weak inversion

* output stage
xout_p out gp vdda vdda sg13_hv_pmos w=10u l=0.5u ng=2 $ about 10 uA quiescent
xout_n out gn vss vss sg13_hv_nmos w=10u l=1u ng=2 $ about 10 uA quiescent

* miller compensation
* the zero resistors are triode mos because the kit poly resistor stalls the operating point
xzero_p comp_p vss gp vdda sg13_hv_pmos w=2u l=1.75u ng=1 $ 16 kohm in triode, the zero sits above the unity-gain frequency
xmiller_p comp_p out cap_cmim w=18.2u l=18.2u $ 0.5 pF
xzero_n comp_n vdda gn vss sg13_hv_nmos w=1u l=3.5u ng=1 $ 16 kohm in triode
xmiller_n comp_n out cap_cmim w=18.2u l=18.2u $ 0.5 pF


.ends buffer_core
