v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* classe_net.sym   Class-E load network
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
L 4 -70 -40 70 -40 {}
L 4 -70 40 70 40 {}
L 4 -70 -40 -70 40 {}
L 4 70 -40 70 40 {}
L 7 -90 -10 -70 -10 {}
B 5 -92.5 -12.5 -87.5 -7.5 {name=vdd_pa dir=inout}
T {vdd_pa} -65 -16 0 0 0.2 0.2 {}
L 7 -90 10 -70 10 {}
B 5 -92.5 7.5 -87.5 12.5 {name=drain dir=inout}
T {drain} -65 4 0 0 0.2 0.2 {}
L 7 70 -10 90 -10 {}
B 5 87.5 -12.5 92.5 -7.5 {name=rf_out dir=inout}
T {rf_out} 65 -16 0 1 0.2 0.2 {}
L 7 70 10 90 10 {}
B 5 87.5 7.5 92.5 12.5 {name=vss dir=inout}
T {vss} 65 4 0 1 0.2 0.2 {}
T {@symname} -70 -70 0 0 0.3 0.3 {}
T {@name} -70 45 0 0 0.2 0.2 {}
