* three fingers of one switch, a driver inverter and wire capacitance
.subckt core g0 out mid drain vcas vdd vss
X0 mid g0 vss vss sg13_lv_nmos ad=0.8p pd=4.6u as=1.4p ps=9.2u w=4.26u l=0.13u pre_layout=0
X1 vss g0 mid vss sg13_lv_nmos ad=0.8p pd=4.6u as=0.8p ps=4.6u w=4.26u l=0.13u pre_layout=0
X2 mid g0 vss vss sg13_lv_nmos ad=0.8p pd=4.6u as=1.4p ps=9.2u w=4.26u l=0.13u pre_layout=0
X3 drain vcas mid vss sg13_hv_nmos ad=1p pd=5u as=1p ps=5u w=5.5u l=0.45u pre_layout=0
X4 out g0 vdd vdd sg13_lv_pmos ad=72.2f pd=0.76u as=72.2f ps=0.76u w=0.38u l=0.13u pre_layout=0
X5 vdd vss cap_cmim l=75u w=75u
Cw0 drain g0 1.11e-18
.ends core
