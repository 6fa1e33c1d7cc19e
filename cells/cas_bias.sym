v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* cas_bias.sym   Cascode gate divider with hv diode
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
L 4 -70 -30 70 -30 {}
L 4 -70 30 70 30 {}
L 4 -70 -30 -70 30 {}
L 4 70 -30 70 30 {}
L 7 -90 -10 -70 -10 {}
B 5 -92.5 -12.5 -87.5 -7.5 {name=vbias dir=inout}
T {vbias} -65 -16 0 0 0.2 0.2 {}
L 7 70 -10 90 -10 {}
B 5 87.5 -12.5 92.5 -7.5 {name=vcas dir=out}
T {vcas} 65 -16 0 1 0.2 0.2 {}
L 7 70 10 90 10 {}
B 5 87.5 7.5 92.5 12.5 {name=vss dir=inout}
T {vss} 65 4 0 1 0.2 0.2 {}
T {@symname} -70 -60 0 0 0.3 0.3 {}
T {@name} -70 35 0 0 0.2 0.2 {}
