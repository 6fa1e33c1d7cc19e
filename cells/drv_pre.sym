v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* drv_pre.sym   Code latch and clock gates
* ============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname wnand=@wnand wpnand=@wpnand wn=@wn wp=@wp copies=@copies"
template="name=x1 wnand=0.3u wpnand=0.35u wn=0.3u wp=0.6u copies=3"
}
V {}
S {}
E {}
L 4 -70 -60 70 -60 {}
L 4 -70 60 70 60 {}
L 4 -70 -60 -70 60 {}
L 4 70 -60 70 60 {}
L 7 -90 -30 -70 -30 {}
B 5 -92.5 -32.5 -87.5 -27.5 {name=clk dir=in}
T {clk} -65 -36 0 0 0.2 0.2 {}
L 7 -90 -10 -70 -10 {}
B 5 -92.5 -12.5 -87.5 -7.5 {name=clk_latch dir=in}
T {clk_latch} -65 -16 0 0 0.2 0.2 {}
L 7 -90 10 -70 10 {}
B 5 -92.5 7.5 -87.5 12.5 {name=clk_code dir=in}
T {clk_code} -65 4 0 0 0.2 0.2 {}
L 7 -90 30 -70 30 {}
B 5 -92.5 27.5 -87.5 32.5 {name=bit dir=in}
T {bit} -65 24 0 0 0.2 0.2 {}
L 7 70 -30 90 -30 {}
B 5 87.5 -32.5 92.5 -27.5 {name=out dir=out}
T {out} 65 -36 0 1 0.2 0.2 {}
L 7 70 -10 90 -10 {}
B 5 87.5 -12.5 92.5 -7.5 {name=out_dummy dir=out}
T {out_dummy} 65 -16 0 1 0.2 0.2 {}
L 7 70 10 90 10 {}
B 5 87.5 7.5 92.5 12.5 {name=vdd dir=inout}
T {vdd} 65 4 0 1 0.2 0.2 {}
L 7 70 30 90 30 {}
B 5 87.5 27.5 92.5 32.5 {name=vss dir=inout}
T {vss} 65 24 0 1 0.2 0.2 {}
T {@symname} -70 -90 0 0 0.3 0.3 {}
T {@name} -70 65 0 0 0.2 0.2 {}
