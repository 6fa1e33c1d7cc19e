v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* drv_final.sym   Last two taper inverters
* ============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname wn1=@wn1 wp1=@wp1 ng1=@ng1 wn2=@wn2 wp2=@wp2 ng2=@ng2"
template="name=x1 wn1=9u wp1=16u ng1=4 wn2=32u wp2=32u ng2=12"
}
V {}
S {}
E {}
L 4 -70 -40 70 -40 {}
L 4 -70 40 70 40 {}
L 4 -70 -40 -70 40 {}
L 4 70 -40 70 40 {}
L 7 -90 -20 -70 -20 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=in dir=in}
T {in} -65 -26 0 0 0.2 0.2 {}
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
