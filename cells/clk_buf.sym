v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* clk_buf.sym   RF clock buffer for the drv_pre latches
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
B 5 -92.5 -12.5 -87.5 -7.5 {name=clk_in dir=in}
T {clk_in} -65 -16 0 0 0.2 0.2 {}
L 7 70 -10 90 -10 {}
B 5 87.5 -12.5 92.5 -7.5 {name=clk_latch dir=out}
T {clk_latch} 65 -16 0 1 0.2 0.2 {}
L 7 70 10 90 10 {}
B 5 87.5 7.5 92.5 12.5 {name=vdd dir=inout}
T {vdd} 65 4 0 1 0.2 0.2 {}
L 7 70 30 90 30 {}
B 5 87.5 27.5 92.5 32.5 {name=vss dir=inout}
T {vss} 65 24 0 1 0.2 0.2 {}
T {@symname} -70 -70 0 0 0.3 0.3 {}
T {@name} -70 45 0 0 0.2 0.2 {}
