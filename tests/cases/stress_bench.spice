* ============================================================================
* stress_bench.spice   Small bench and cells for the device-list tests
* ============================================================================

xdut  clk  vdd  vbias  out  0  chip
xreference  vbias  ref_out  0  bias
vdd  vdd  0  1.2
rload  out  0  50

.subckt chip clk vdd vbias out vss
xcore  clk  vcas  out  vdd  vss  core
xbias  vbias  vcas  vss  bias
r1  out  vss  1k
.ends chip

* flat like an extraction, with dotted inner names and a kit capacitor
.subckt core in vcas drain vdd vss
X0 gate in vdd vdd sg13_lv_pmos w=1u l=0.13u
X1 gate in vss vss sg13_lv_nmos w=0.5u l=0.13u
X2 xarray.xb0.mid gate vss vss sg13_lv_nmos w=4u l=0.13u m=2
X3 drain vcas xarray.xb0.mid vss sg13_hv_nmos
+ w=4u l=0.45u m=2
X4 vss vss vss vss sg13_lv_nmos w=2u l=0.13u
X5 vdd vss cap_cmim w=10u l=10u
.ends core

.subckt bias vbias vcas vss
XRtop vbias upper[0] vss rppd w=1u l=10u
XMdiode vcas vcas upper[0] vss sg13_hv_nmos w=2u l=0.45u
XMfloor vss vss vbias vbias sg13_hv_pmos w=2u l=2u
.ends bias
