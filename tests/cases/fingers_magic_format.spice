* pair, written by hand in the form of an extracted netlist (one device a finger)
.subckt pair inp inn out vdda vss
X0 bot inp src vdda sg13_hv_pmos ad=2.28p pd=12.38u as=4.08p ps=24.68u w=12u l=0.5u pre_layout=0
X1 src inp bot vdda sg13_hv_pmos ad=4.08p pd=24.68u as=2.28p ps=12.38u w=12u l=0.5u pre_layout=0
X2 out inn src vdda sg13_hv_pmos ad=2.28p pd=12.38u as=4.08p ps=24.68u w=12u l=0.5u pre_layout=0
X3 vss vss vss vss sg13_hv_nmos ad=3.4p pd=20.68u as=0 ps=0 w=10u l=1u pre_layout=0
X4 bot out cap_cmim l=4u w=4u
X5 vdda bias vdda vdda sg13_hv_pmos ad=2.28p pd=12.38u as=83.4p ps=0.28m w=12u l=20u pre_layout=0
X6 vdda bias vdda vdda sg13_hv_pmos ad=4.08p pd=24.68u as=0 ps=0 w=12u l=20u pre_layout=0
Cw0 bot src 1.5e-15
.ends pair
