v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* drv_pre.sym   Code latch and clock gate
* ============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname wn=@wn wp=@wp wnand=@wnand"
template="name=x1 wn=1u wp=2u wnand=2u"
}
V {}
S {}
E {}
L 4 -70 -40 70 -40 {}
L 4 -70 40 70 40 {}
L 4 -70 -40 -70 40 {}
L 4 70 -40 70 40 {}
L 7 -90 -20 -70 -20 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=clk dir=in}
T {clk} -65 -26 0 0 0.2 0.2 {}
L 7 -90 0 -70 0 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=clk_code dir=in}
T {clk_code} -65 -6 0 0 0.2 0.2 {}
L 7 -90 20 -70 20 {}
B 5 -92.5 17.5 -87.5 22.5 {name=bit dir=in}
T {bit} -65 14 0 0 0.2 0.2 {}
L 7 70 -20 90 -20 {}
B 5 87.5 -22.5 92.5 -17.5 {name=out dir=out}
T {out} 65 -26 0 1 0.2 0.2 {}
L 7 70 0 90 0 {}
B 5 87.5 -2.5 92.5 2.5 {name=vdd dir=inout}
T {vdd} 65 -6 0 1 0.2 0.2 {}
L 7 70 20 90 20 {}
B 5 87.5 17.5 92.5 22.5 {name=vss dir=inout}
T {vss} 65 14 0 1 0.2 0.2 {}
T {@symname} -70 -70 0 0 0.3 0.3 {}
T {@name} -70 45 0 0 0.2 0.2 {}
