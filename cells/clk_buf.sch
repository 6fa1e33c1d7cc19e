v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* clk_buf.sch   RF clock buffer for the drv_pre latches
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 40 -1100 0 0 {name=p1 lab=clk_in}
C {devices/opin.sym} 40 -1070 0 0 {name=p2 lab=clk_latch}
C {devices/iopin.sym} 40 -1040 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 40 -1010 0 0 {name=p4 lab=vss}
T {Input inverter} 110 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -680 0 0 {name=M1_p l=0.13u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 170 -730 170 -710 {lab=vdd}
C {devices/lab_pin.sym} 170 -730 0 0 {name=l5 sig_type=std_logic lab=vdd}
N 110 -680 130 -680 {lab=clk_in}
C {devices/lab_pin.sym} 110 -680 0 0 {name=l6 sig_type=std_logic lab=clk_in}
N 170 -650 170 -630 {lab=clk_n}
C {devices/lab_pin.sym} 170 -630 0 0 {name=l7 sig_type=std_logic lab=clk_n}
N 170 -680 290 -680 {lab=vdd}
C {devices/lab_pin.sym} 290 -680 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {2.4 times the nmos for equal rise and fall delay} 340 -688 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 -520 0 0 {name=M1_n l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 170 -570 170 -550 {lab=clk_n}
C {devices/lab_pin.sym} 170 -570 0 0 {name=l9 sig_type=std_logic lab=clk_n}
N 110 -520 130 -520 {lab=clk_in}
C {devices/lab_pin.sym} 110 -520 0 0 {name=l10 sig_type=std_logic lab=clk_in}
N 170 -490 170 -470 {lab=vss}
C {devices/lab_pin.sym} 170 -470 0 0 {name=l11 sig_type=std_logic lab=vss}
N 170 -520 290 -520 {lab=vss}
C {devices/lab_pin.sym} 290 -520 0 1 {name=l12 sig_type=std_logic lab=vss}
T {half the output stage for a short delay, about 40 fF on rf_clk} 340 -528 0 0 0.2 0.2 {}
T {Output inverter} 810 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 -680 0 0 {name=M2_p l=0.13u w=48u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
N 870 -730 870 -710 {lab=vdd}
C {devices/lab_pin.sym} 870 -730 0 0 {name=l13 sig_type=std_logic lab=vdd}
N 810 -680 830 -680 {lab=clk_n}
C {devices/lab_pin.sym} 810 -680 0 0 {name=l14 sig_type=std_logic lab=clk_n}
N 870 -650 870 -630 {lab=clk_latch}
C {devices/lab_pin.sym} 870 -630 0 0 {name=l15 sig_type=std_logic lab=clk_latch}
N 870 -680 990 -680 {lab=vdd}
C {devices/lab_pin.sym} 990 -680 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {2.4 times the nmos for equal rise and fall delay} 1040 -688 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 -520 0 0 {name=M2_n l=0.13u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 870 -570 870 -550 {lab=clk_latch}
C {devices/lab_pin.sym} 870 -570 0 0 {name=l17 sig_type=std_logic lab=clk_latch}
N 810 -520 830 -520 {lab=clk_n}
C {devices/lab_pin.sym} 810 -520 0 0 {name=l18 sig_type=std_logic lab=clk_n}
N 870 -490 870 -470 {lab=vss}
C {devices/lab_pin.sym} 870 -470 0 0 {name=l19 sig_type=std_logic lab=vss}
N 870 -520 990 -520 {lab=vss}
C {devices/lab_pin.sym} 990 -520 0 1 {name=l20 sig_type=std_logic lab=vss}
T {190 to 280 fF of latch gates and 150 fF of wire, edges of about 90 ps at slow_cold} 1040 -528 0 0 0.2 0.2 {}
T {Devices are drawn as fingers of 2.5 and 3 um with shared drains (even ng). The kit computes junction areas and perimeters from w and ng. The 150 fF of wire on clk_latch stands in boxtone.} 40 -360 0 0 0.25 0.25 {}
T {The buffer delays the latch clock by about 95 ps at tt and 135 ps at slow_cold, so the latch opens that much later in the clk low phase than the clock gates close, and at slow and slow_cold a new bit reaches the clock gates after rf_clk rises.} 40 -300 0 0 0.25 0.25 {}
