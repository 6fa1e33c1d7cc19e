v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* drv_final.sym   Last two inverters and dummy gates
* ============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname wn1=@wn1 wp1=@wp1 wn2=@wn2 wp2=@wp2 copies=@copies wsw=@wsw nglv=@nglv"
template="name=x1 wn1=0.6u wp1=1.1u wn2=1.75u wp2=2.8u copies=3 wsw=21u nglv=2"
}
V {}
S {}
E {}
L 4 -70 -60 70 -60 {}
L 4 -70 60 70 60 {}
L 4 -70 -60 -70 60 {}
L 4 70 -60 70 60 {}
L 7 -90 -30 -70 -30 {}
B 5 -92.5 -32.5 -87.5 -27.5 {name=in dir=in}
T {in} -65 -36 0 0 0.2 0.2 {}
L 7 -90 -10 -70 -10 {}
B 5 -92.5 -12.5 -87.5 -7.5 {name=in_dummy dir=in}
T {in_dummy} -65 -16 0 0 0.2 0.2 {}
L 7 70 -30 90 -30 {}
B 5 87.5 -32.5 92.5 -27.5 {name=out dir=out}
T {out} 65 -36 0 1 0.2 0.2 {}
L 7 70 -10 90 -10 {}
B 5 87.5 -12.5 92.5 -7.5 {name=vdd dir=inout}
T {vdd} 65 -16 0 1 0.2 0.2 {}
L 7 70 10 90 10 {}
B 5 87.5 7.5 92.5 12.5 {name=vrail dir=inout}
T {vrail} 65 4 0 1 0.2 0.2 {}
L 7 70 30 90 30 {}
B 5 87.5 27.5 92.5 32.5 {name=vss dir=inout}
T {vss} 65 24 0 1 0.2 0.2 {}
L 7 -90 10 -70 10 {}
B 5 -92.5 7.5 -87.5 12.5 {name=mid dir=inout}
T {mid} -65 4 0 0 0.2 0.2 {}
L 7 -90 30 -70 30 {}
B 5 -92.5 27.5 -87.5 32.5 {name=mid_dummy dir=inout}
T {mid_dummy} -65 24 0 0 0.2 0.2 {}
L 7 70 50 90 50 {}
B 5 87.5 47.5 92.5 52.5 {name=gate_dummy dir=inout}
T {gate_dummy} 65 44 0 1 0.2 0.2 {}
T {@symname} -70 -90 0 0 0.3 0.3 {}
T {@name} -70 65 0 0 0.2 0.2 {}
