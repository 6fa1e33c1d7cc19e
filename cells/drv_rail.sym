v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* drv_rail.sym   Regulated switch-gate rail
* ============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname wlv=@wlv whv=@whv lref=@lref"
template="name=x1 wlv=1.3125u whv=1.14375u lref=12.3u"
}
V {}
S {}
E {}
L 4 -70 -50 70 -50 {}
L 4 -70 50 70 50 {}
L 4 -70 -50 -70 50 {}
L 4 70 -50 70 50 {}
L 7 -90 -20 -70 -20 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=vbias dir=inout}
T {vbias} -65 -26 0 0 0.2 0.2 {}
L 7 -90 0 -70 0 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=vdd dir=inout}
T {vdd} -65 -6 0 0 0.2 0.2 {}
L 7 -90 20 -70 20 {}
B 5 -92.5 17.5 -87.5 22.5 {name=vcas dir=in}
T {vcas} -65 14 0 0 0.2 0.2 {}
L 7 70 -10 90 -10 {}
B 5 87.5 -12.5 92.5 -7.5 {name=vrail dir=inout}
T {vrail} 65 -16 0 1 0.2 0.2 {}
L 7 70 10 90 10 {}
B 5 87.5 7.5 92.5 12.5 {name=vss dir=inout}
T {vss} 65 4 0 1 0.2 0.2 {}
T {@symname} -70 -80 0 0 0.3 0.3 {}
T {@name} -70 55 0 0 0.2 0.2 {}
