* a named and an unnamed stack of bit 3, an unnamed stack of bit 0 and a driver
.subckt core g0 g3 in drain vcas vdd vss
X0 xarray_xb3_mid g3 vss vss sg13_lv_nmos w=4u l=0.13u m=2
X1 drain vcas xarray_xb3_mid vss sg13_hv_nmos w=5u l=0.45u m=1
X2 vss g3 net_17_n4 vss sg13_lv_nmos w=4u l=0.13u m=2
X3 net_17_n4 vcas drain vss sg13_hv_nmos w=5u l=0.45u m=1
X4 net_5_n4 g0 vss vss sg13_lv_nmos w=1u l=0.13u m=2
X5 drain vcas net_5_n4 vss sg13_hv_nmos w=1.2u l=0.45u m=1
X6 g3 in vss vss sg13_lv_nmos w=0.5u l=0.13u m=1
Cw0 net_17_n4 vss 1.1e-18
.ends core
