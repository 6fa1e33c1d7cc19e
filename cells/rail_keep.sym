v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* rail_keep.sym   Keep-alive load on vrail while rf_clk stops
* ============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -50 70 -50 {}
L 4 -70 50 70 50 {}
L 4 -70 -50 -70 50 {}
L 4 70 -50 70 50 {}
L 7 -90 -20 -70 -20 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=clk dir=in}
T {clk} -65 -26 0 0 0.2 0.2 {}
L 7 70 -20 90 -20 {}
B 5 87.5 -22.5 92.5 -17.5 {name=vdd dir=inout}
T {vdd} 65 -26 0 1 0.2 0.2 {}
L 7 70 0 90 0 {}
B 5 87.5 -2.5 92.5 2.5 {name=vrail dir=inout}
T {vrail} 65 -6 0 1 0.2 0.2 {}
L 7 70 20 90 20 {}
B 5 87.5 17.5 92.5 22.5 {name=vss dir=inout}
T {vss} 65 14 0 1 0.2 0.2 {}
T {@symname} -70 -80 0 0 0.3 0.3 {}
T {@name} -70 55 0 0 0.2 0.2 {}
