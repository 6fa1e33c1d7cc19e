v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* drv_pre.sch   Code latch and clock gates
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 40 -1100 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} 40 -1070 0 0 {name=p8 lab=clk_latch}
C {devices/ipin.sym} 40 -1040 0 0 {name=p2 lab=clk_code}
C {devices/ipin.sym} 40 -1010 0 0 {name=p3 lab=bit}
C {devices/opin.sym} 40 -980 0 0 {name=p4 lab=out}
C {devices/opin.sym} 40 -950 0 0 {name=p5 lab=out_dummy}
C {devices/iopin.sym} 40 -920 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 40 -890 0 0 {name=p7 lab=vss}
T {Latch enable, high while clk_latch and clk_code are both low} 110 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -680 0 0 {name=Mnor_p1 l=0.13u w=3u ng=1 m=\{max(1,floor((copies+23)/24))\} model=sg13_lv_pmos spiceprefix=X}
N 170 -730 170 -710 {lab=vdd}
C {devices/lab_pin.sym} 170 -730 0 0 {name=l8 sig_type=std_logic lab=vdd}
N 110 -680 130 -680 {lab=clk_code}
C {devices/lab_pin.sym} 110 -680 0 0 {name=l9 sig_type=std_logic lab=clk_code}
N 170 -650 170 -630 {lab=nor_mid}
C {devices/lab_pin.sym} 170 -630 0 0 {name=l10 sig_type=std_logic lab=nor_mid}
N 170 -680 290 -680 {lab=vdd}
C {devices/lab_pin.sym} 290 -680 0 1 {name=l11 sig_type=std_logic lab=vdd}
T {series pair, 3u each and one copy per 24 nand copies, so enable rises soon after clk_latch falls} 340 -688 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -520 0 0 {name=Mnor_p2 l=0.13u w=3u ng=1 m=\{max(1,floor((copies+23)/24))\} model=sg13_lv_pmos spiceprefix=X}
N 170 -570 170 -550 {lab=nor_mid}
C {devices/lab_pin.sym} 170 -570 0 0 {name=l12 sig_type=std_logic lab=nor_mid}
N 110 -520 130 -520 {lab=clk_latch}
C {devices/lab_pin.sym} 110 -520 0 0 {name=l13 sig_type=std_logic lab=clk_latch}
N 170 -490 170 -470 {lab=enable}
C {devices/lab_pin.sym} 170 -470 0 0 {name=l14 sig_type=std_logic lab=enable}
N 170 -520 290 -520 {lab=vdd}
C {devices/lab_pin.sym} 290 -520 0 1 {name=l15 sig_type=std_logic lab=vdd}
T {series pair, 3u each and one copy per 24 nand copies, so enable rises soon after clk_latch falls} 340 -528 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 -360 0 0 {name=Mnor_n1 l=0.13u w=0.5u ng=1 m=\{max(1,floor((copies+23)/24))\} model=sg13_lv_nmos spiceprefix=X}
N 170 -410 170 -390 {lab=enable}
C {devices/lab_pin.sym} 170 -410 0 0 {name=l16 sig_type=std_logic lab=enable}
N 110 -360 130 -360 {lab=clk_latch}
C {devices/lab_pin.sym} 110 -360 0 0 {name=l17 sig_type=std_logic lab=clk_latch}
N 170 -330 170 -310 {lab=vss}
C {devices/lab_pin.sym} 170 -310 0 0 {name=l18 sig_type=std_logic lab=vss}
N 170 -360 290 -360 {lab=vss}
C {devices/lab_pin.sym} 290 -360 0 1 {name=l19 sig_type=std_logic lab=vss}
T {small, sets how soon the latch closes} 340 -368 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 -200 0 0 {name=Mnor_n2 l=0.13u w=0.5u ng=1 m=\{max(1,floor((copies+23)/24))\} model=sg13_lv_nmos spiceprefix=X}
N 170 -250 170 -230 {lab=enable}
C {devices/lab_pin.sym} 170 -250 0 0 {name=l20 sig_type=std_logic lab=enable}
N 110 -200 130 -200 {lab=clk_code}
C {devices/lab_pin.sym} 110 -200 0 0 {name=l21 sig_type=std_logic lab=clk_code}
N 170 -170 170 -150 {lab=vss}
C {devices/lab_pin.sym} 170 -150 0 0 {name=l22 sig_type=std_logic lab=vss}
N 170 -200 290 -200 {lab=vss}
C {devices/lab_pin.sym} 290 -200 0 1 {name=l23 sig_type=std_logic lab=vss}
T {small, sets how soon the latch closes} 340 -208 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 -40 0 0 {name=Mnor_cap l=1u w=1u ng=1 m=\{max(1,floor((copies+23)/24))\} model=sg13_lv_nmos spiceprefix=X}
N 170 -90 170 -70 {lab=vss}
C {devices/lab_pin.sym} 170 -90 0 0 {name=l300 sig_type=std_logic lab=vss}
N 110 -40 130 -40 {lab=nor_mid}
C {devices/lab_pin.sym} 110 -40 0 0 {name=l301 sig_type=std_logic lab=nor_mid}
N 170 -10 170 10 {lab=vss}
C {devices/lab_pin.sym} 170 10 0 0 {name=l302 sig_type=std_logic lab=vss}
N 170 -40 290 -40 {lab=vss}
C {devices/lab_pin.sym} 290 -40 0 1 {name=l303 sig_type=std_logic lab=vss}
T {gate capacitor, holds nor_mid within 1.6 V of enable when clk_code rises over a floating node} 340 -48 0 0 0.2 0.2 {}
T {Static latch, pmos pair on the clocks, nmos on enable, clocked feedback} 1510 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 -680 0 0 {name=Mpass_n l=0.13u w=1u ng=1 m=\{max(1,floor((copies+23)/24))\} model=sg13_lv_nmos spiceprefix=X}
N 1570 -730 1570 -710 {lab=latch}
C {devices/lab_pin.sym} 1570 -730 0 0 {name=l32 sig_type=std_logic lab=latch}
N 1510 -680 1530 -680 {lab=enable}
C {devices/lab_pin.sym} 1510 -680 0 0 {name=l33 sig_type=std_logic lab=enable}
N 1570 -650 1570 -630 {lab=bit_buf}
C {devices/lab_pin.sym} 1570 -630 0 0 {name=l34 sig_type=std_logic lab=bit_buf}
N 1570 -680 1690 -680 {lab=vss}
C {devices/lab_pin.sym} 1690 -680 0 1 {name=l35 sig_type=std_logic lab=vss}
T {passes a falling bit once enable is high, one copy per 24 nand copies} 1740 -688 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 -520 0 0 {name=Mpass_p1 l=0.13u w=3u ng=1 m=\{max(1,floor((copies+23)/24))\} model=sg13_lv_pmos spiceprefix=X}
N 1570 -570 1570 -550 {lab=bit_buf}
C {devices/lab_pin.sym} 1570 -570 0 0 {name=l36 sig_type=std_logic lab=bit_buf}
N 1510 -520 1530 -520 {lab=clk_code}
C {devices/lab_pin.sym} 1510 -520 0 0 {name=l37 sig_type=std_logic lab=clk_code}
N 1570 -490 1570 -470 {lab=pass_mid}
C {devices/lab_pin.sym} 1570 -470 0 0 {name=l38 sig_type=std_logic lab=pass_mid}
N 1570 -520 1690 -520 {lab=vdd}
C {devices/lab_pin.sym} 1690 -520 0 1 {name=l39 sig_type=std_logic lab=vdd}
T {gated by the clocks themselves, so the latch opens as clk_latch falls and not an enable delay later} 1740 -528 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 -360 0 0 {name=Mlatch_p l=0.13u w=3u ng=1 m=\{max(1,floor((copies+23)/24))\} model=sg13_lv_pmos spiceprefix=X}
N 1570 -410 1570 -390 {lab=vdd}
C {devices/lab_pin.sym} 1570 -410 0 0 {name=l40 sig_type=std_logic lab=vdd}
N 1510 -360 1530 -360 {lab=latch}
C {devices/lab_pin.sym} 1510 -360 0 0 {name=l41 sig_type=std_logic lab=latch}
N 1570 -330 1570 -310 {lab=latch_n}
C {devices/lab_pin.sym} 1570 -310 0 0 {name=l42 sig_type=std_logic lab=latch_n}
N 1570 -360 1690 -360 {lab=vdd}
C {devices/lab_pin.sym} 1690 -360 0 1 {name=l43 sig_type=std_logic lab=vdd}
T {one copy per 24 nand copies, so the latch reaches the clock gates in half a clk low phase at slow_cold} 1740 -368 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 -200 0 0 {name=Mlatch_n l=0.13u w=1.5u ng=1 m=\{max(1,floor((copies+23)/24))\} model=sg13_lv_nmos spiceprefix=X}
N 1570 -250 1570 -230 {lab=latch_n}
C {devices/lab_pin.sym} 1570 -250 0 0 {name=l44 sig_type=std_logic lab=latch_n}
N 1510 -200 1530 -200 {lab=latch}
C {devices/lab_pin.sym} 1510 -200 0 0 {name=l45 sig_type=std_logic lab=latch}
N 1570 -170 1570 -150 {lab=vss}
C {devices/lab_pin.sym} 1570 -150 0 0 {name=l46 sig_type=std_logic lab=vss}
N 1570 -200 1690 -200 {lab=vss}
C {devices/lab_pin.sym} 1690 -200 0 1 {name=l47 sig_type=std_logic lab=vss}
T {half the pmos} 1740 -208 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 -680 0 0 {name=Mkeep_p1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2270 -730 2270 -710 {lab=vdd}
C {devices/lab_pin.sym} 2270 -730 0 0 {name=l48 sig_type=std_logic lab=vdd}
N 2210 -680 2230 -680 {lab=latch_n}
C {devices/lab_pin.sym} 2210 -680 0 0 {name=l49 sig_type=std_logic lab=latch_n}
N 2270 -650 2270 -630 {lab=keep_p}
C {devices/lab_pin.sym} 2270 -630 0 0 {name=l50 sig_type=std_logic lab=keep_p}
N 2270 -680 2390 -680 {lab=vdd}
C {devices/lab_pin.sym} 2390 -680 0 1 {name=l51 sig_type=std_logic lab=vdd}
T {minimum, only holds the level} 2440 -688 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 -520 0 0 {name=Mkeep_p2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2270 -570 2270 -550 {lab=keep_p}
C {devices/lab_pin.sym} 2270 -570 0 0 {name=l52 sig_type=std_logic lab=keep_p}
N 2210 -520 2230 -520 {lab=enable}
C {devices/lab_pin.sym} 2210 -520 0 0 {name=l53 sig_type=std_logic lab=enable}
N 2270 -490 2270 -470 {lab=latch}
C {devices/lab_pin.sym} 2270 -470 0 0 {name=l54 sig_type=std_logic lab=latch}
N 2270 -520 2390 -520 {lab=vdd}
C {devices/lab_pin.sym} 2390 -520 0 1 {name=l55 sig_type=std_logic lab=vdd}
T {minimum, off while transparent} 2440 -528 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 -360 0 0 {name=Mkeep_n2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2270 -410 2270 -390 {lab=latch}
C {devices/lab_pin.sym} 2270 -410 0 0 {name=l56 sig_type=std_logic lab=latch}
N 2210 -360 2230 -360 {lab=clk_latch}
C {devices/lab_pin.sym} 2210 -360 0 0 {name=l57 sig_type=std_logic lab=clk_latch}
N 2270 -330 2270 -310 {lab=keep_n}
C {devices/lab_pin.sym} 2270 -310 0 0 {name=l58 sig_type=std_logic lab=keep_n}
N 2270 -360 2390 -360 {lab=vss}
C {devices/lab_pin.sym} 2390 -360 0 1 {name=l59 sig_type=std_logic lab=vss}
T {minimum, off while clk_latch is low} 2440 -368 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 280 0 0 {name=Mkeep_n3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1570 230 1570 250 {lab=latch}
C {devices/lab_pin.sym} 1570 230 0 0 {name=l148 sig_type=std_logic lab=latch}
N 1510 280 1530 280 {lab=clk_code}
C {devices/lab_pin.sym} 1510 280 0 0 {name=l149 sig_type=std_logic lab=clk_code}
N 1570 310 1570 330 {lab=keep_n}
C {devices/lab_pin.sym} 1570 330 0 0 {name=l150 sig_type=std_logic lab=keep_n}
N 1570 280 1690 280 {lab=vss}
C {devices/lab_pin.sym} 1690 280 0 1 {name=l151 sig_type=std_logic lab=vss}
T {minimum, in parallel with Mkeep_n2, off while clk_code is low} 1740 272 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 -200 0 0 {name=Mkeep_n1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2270 -250 2270 -230 {lab=keep_n}
C {devices/lab_pin.sym} 2270 -250 0 0 {name=l60 sig_type=std_logic lab=keep_n}
N 2210 -200 2230 -200 {lab=latch_n}
C {devices/lab_pin.sym} 2210 -200 0 0 {name=l61 sig_type=std_logic lab=latch_n}
N 2270 -170 2270 -150 {lab=vss}
C {devices/lab_pin.sym} 2270 -150 0 0 {name=l62 sig_type=std_logic lab=vss}
N 2270 -200 2390 -200 {lab=vss}
C {devices/lab_pin.sym} 2390 -200 0 1 {name=l63 sig_type=std_logic lab=vss}
T {minimum, only holds the level} 2440 -208 0 0 0.2 0.2 {}
T {Clock gate, out = clk and on} 2910 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2950 -680 0 0 {name=Mnand_p1 l=0.13u w=\{wpnand\} ng=1 m=\{copies\} model=sg13_lv_pmos spiceprefix=X}
N 2970 -730 2970 -710 {lab=vdd}
C {devices/lab_pin.sym} 2970 -730 0 0 {name=l64 sig_type=std_logic lab=vdd}
N 2910 -680 2930 -680 {lab=clk}
C {devices/lab_pin.sym} 2910 -680 0 0 {name=l65 sig_type=std_logic lab=clk}
N 2970 -650 2970 -630 {lab=nand}
C {devices/lab_pin.sym} 2970 -630 0 0 {name=l66 sig_type=std_logic lab=nand}
N 2970 -680 3090 -680 {lab=vdd}
C {devices/lab_pin.sym} 3090 -680 0 1 {name=l67 sig_type=std_logic lab=vdd}
T {pulls nand up on every clk fall} 3140 -688 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2950 -520 0 0 {name=Mnand_p2 l=0.13u w=\{wnand\} ng=1 m=\{copies\} model=sg13_lv_pmos spiceprefix=X}
N 2970 -570 2970 -550 {lab=vdd}
C {devices/lab_pin.sym} 2970 -570 0 0 {name=l68 sig_type=std_logic lab=vdd}
N 2910 -520 2930 -520 {lab=on}
C {devices/lab_pin.sym} 2910 -520 0 0 {name=l69 sig_type=std_logic lab=on}
N 2970 -490 2970 -470 {lab=nand}
C {devices/lab_pin.sym} 2970 -470 0 0 {name=l70 sig_type=std_logic lab=nand}
N 2970 -520 3090 -520 {lab=vdd}
C {devices/lab_pin.sym} 3090 -520 0 1 {name=l71 sig_type=std_logic lab=vdd}
T {only holds nand high for a 0 bit, scales for equal load} 3140 -528 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2950 -360 0 0 {name=Mnand_n1 l=0.13u w=\{wnand\} ng=1 m=\{copies\} model=sg13_lv_nmos spiceprefix=X}
N 2970 -410 2970 -390 {lab=nand}
C {devices/lab_pin.sym} 2970 -410 0 0 {name=l72 sig_type=std_logic lab=nand}
N 2910 -360 2930 -360 {lab=clk}
C {devices/lab_pin.sym} 2910 -360 0 0 {name=l73 sig_type=std_logic lab=clk}
N 2970 -330 2970 -310 {lab=nand_mid}
C {devices/lab_pin.sym} 2970 -310 0 0 {name=l74 sig_type=std_logic lab=nand_mid}
N 2970 -360 3090 -360 {lab=vss}
C {devices/lab_pin.sym} 3090 -360 0 1 {name=l75 sig_type=std_logic lab=vss}
T {clk next to the output} 3140 -368 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2950 -200 0 0 {name=Mnand_n2 l=0.13u w=\{wnand\} ng=1 m=\{copies\} model=sg13_lv_nmos spiceprefix=X}
N 2970 -250 2970 -230 {lab=nand_mid}
C {devices/lab_pin.sym} 2970 -250 0 0 {name=l76 sig_type=std_logic lab=nand_mid}
N 2910 -200 2930 -200 {lab=on}
C {devices/lab_pin.sym} 2910 -200 0 0 {name=l77 sig_type=std_logic lab=on}
N 2970 -170 2970 -150 {lab=vss}
C {devices/lab_pin.sym} 2970 -150 0 0 {name=l78 sig_type=std_logic lab=vss}
N 2970 -200 3090 -200 {lab=vss}
C {devices/lab_pin.sym} 3090 -200 0 1 {name=l79 sig_type=std_logic lab=vss}
T {series with the clk nmos, same width} 3140 -208 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3650 -520 0 0 {name=Mout_p l=0.13u w=\{wp\} ng=1 m=\{copies\} model=sg13_lv_pmos spiceprefix=X}
N 3670 -570 3670 -550 {lab=vdd}
C {devices/lab_pin.sym} 3670 -570 0 0 {name=l80 sig_type=std_logic lab=vdd}
N 3610 -520 3630 -520 {lab=nand}
C {devices/lab_pin.sym} 3610 -520 0 0 {name=l81 sig_type=std_logic lab=nand}
N 3670 -490 3670 -470 {lab=out}
C {devices/lab_pin.sym} 3670 -470 0 0 {name=l82 sig_type=std_logic lab=out}
N 3670 -520 3790 -520 {lab=vdd}
C {devices/lab_pin.sym} 3790 -520 0 1 {name=l83 sig_type=std_logic lab=vdd}
T {sized with wn for equal rise and fall delay} 3840 -528 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3650 -360 0 0 {name=Mout_n l=0.13u w=\{wn\} ng=1 m=\{copies\} model=sg13_lv_nmos spiceprefix=X}
N 3670 -410 3670 -390 {lab=out}
C {devices/lab_pin.sym} 3670 -410 0 0 {name=l84 sig_type=std_logic lab=out}
N 3610 -360 3630 -360 {lab=nand}
C {devices/lab_pin.sym} 3610 -360 0 0 {name=l85 sig_type=std_logic lab=nand}
N 3670 -330 3670 -310 {lab=vss}
C {devices/lab_pin.sym} 3670 -310 0 0 {name=l86 sig_type=std_logic lab=vss}
N 3670 -360 3790 -360 {lab=vss}
C {devices/lab_pin.sym} 3790 -360 0 1 {name=l87 sig_type=std_logic lab=vss}
T {first taper stage toward the switch} 3840 -368 0 0 0.2 0.2 {}
T {Bit input buffer} 810 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 120 0 0 {name=Min_p l=0.13u w=1u ng=1 m=\{max(1,floor((copies+23)/24))\} model=sg13_lv_pmos spiceprefix=X}
N 870 70 870 90 {lab=vdd}
C {devices/lab_pin.sym} 870 70 0 0 {name=l112 sig_type=std_logic lab=vdd}
N 810 120 830 120 {lab=bit}
C {devices/lab_pin.sym} 810 120 0 0 {name=l113 sig_type=std_logic lab=bit}
N 870 150 870 170 {lab=bit_n}
C {devices/lab_pin.sym} 870 170 0 0 {name=l114 sig_type=std_logic lab=bit_n}
N 870 120 990 120 {lab=vdd}
C {devices/lab_pin.sym} 990 120 0 1 {name=l115 sig_type=std_logic lab=vdd}
T {small, the bit settles long before the window} 1040 112 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 280 0 0 {name=Min_n l=0.13u w=0.5u ng=1 m=\{max(1,floor((copies+23)/24))\} model=sg13_lv_nmos spiceprefix=X}
N 870 230 870 250 {lab=bit_n}
C {devices/lab_pin.sym} 870 230 0 0 {name=l116 sig_type=std_logic lab=bit_n}
N 810 280 830 280 {lab=bit}
C {devices/lab_pin.sym} 810 280 0 0 {name=l117 sig_type=std_logic lab=bit}
N 870 310 870 330 {lab=vss}
C {devices/lab_pin.sym} 870 330 0 0 {name=l118 sig_type=std_logic lab=vss}
N 870 280 990 280 {lab=vss}
C {devices/lab_pin.sym} 990 280 0 1 {name=l119 sig_type=std_logic lab=vss}
T {small, the bit settles long before the window} 1040 272 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 440 0 0 {name=Min_buf_p l=0.13u w=2u ng=1 m=\{max(1,floor((copies+23)/24))\} model=sg13_lv_pmos spiceprefix=X}
N 870 390 870 410 {lab=vdd}
C {devices/lab_pin.sym} 870 390 0 0 {name=l120 sig_type=std_logic lab=vdd}
N 810 440 830 440 {lab=bit_n}
C {devices/lab_pin.sym} 810 440 0 0 {name=l121 sig_type=std_logic lab=bit_n}
N 870 470 870 490 {lab=bit_buf}
C {devices/lab_pin.sym} 870 490 0 0 {name=l122 sig_type=std_logic lab=bit_buf}
N 870 440 990 440 {lab=vdd}
C {devices/lab_pin.sym} 990 440 0 1 {name=l123 sig_type=std_logic lab=vdd}
T {charges the latch, scaled with it} 1040 432 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 600 0 0 {name=Min_buf_n l=0.13u w=1u ng=1 m=\{max(1,floor((copies+23)/24))\} model=sg13_lv_nmos spiceprefix=X}
N 870 550 870 570 {lab=bit_buf}
C {devices/lab_pin.sym} 870 550 0 0 {name=l124 sig_type=std_logic lab=bit_buf}
N 810 600 830 600 {lab=bit_n}
C {devices/lab_pin.sym} 810 600 0 0 {name=l125 sig_type=std_logic lab=bit_n}
N 870 630 870 650 {lab=vss}
C {devices/lab_pin.sym} 870 650 0 0 {name=l126 sig_type=std_logic lab=vss}
N 870 600 990 600 {lab=vss}
C {devices/lab_pin.sym} 990 600 0 1 {name=l127 sig_type=std_logic lab=vss}
T {half the pmos} 1040 592 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 120 0 0 {name=Mpass_p2 l=0.13u w=3u ng=1 m=\{max(1,floor((copies+23)/24))\} model=sg13_lv_pmos spiceprefix=X}
N 1570 70 1570 90 {lab=pass_mid}
C {devices/lab_pin.sym} 1570 70 0 0 {name=l128 sig_type=std_logic lab=pass_mid}
N 1510 120 1530 120 {lab=clk_latch}
C {devices/lab_pin.sym} 1510 120 0 0 {name=l129 sig_type=std_logic lab=clk_latch}
N 1570 150 1570 170 {lab=latch}
C {devices/lab_pin.sym} 1570 170 0 0 {name=l130 sig_type=std_logic lab=latch}
N 1570 120 1690 120 {lab=vdd}
C {devices/lab_pin.sym} 1690 120 0 1 {name=l131 sig_type=std_logic lab=vdd}
T {in series with Mpass_p1, same width} 1740 112 0 0 0.2 0.2 {}
T {Buffers from the latch to the nand gates} 2210 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 120 0 0 {name=Mbuf_p l=0.13u w=\{2*wnand\} ng=1 m=\{max(1,floor((copies+3)/4))\} model=sg13_lv_pmos spiceprefix=X}
N 2270 70 2270 90 {lab=vdd}
C {devices/lab_pin.sym} 2270 70 0 0 {name=l132 sig_type=std_logic lab=vdd}
N 2210 120 2230 120 {lab=latch_n}
C {devices/lab_pin.sym} 2210 120 0 0 {name=l133 sig_type=std_logic lab=latch_n}
N 2270 150 2270 170 {lab=on}
C {devices/lab_pin.sym} 2270 170 0 0 {name=l134 sig_type=std_logic lab=on}
N 2270 120 2390 120 {lab=vdd}
C {devices/lab_pin.sym} 2390 120 0 1 {name=l135 sig_type=std_logic lab=vdd}
T {one copy for every four nand copies, so it fans out about three} 2440 112 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 280 0 0 {name=Mbuf_n l=0.13u w=\{wnand\} ng=1 m=\{max(1,floor((copies+3)/4))\} model=sg13_lv_nmos spiceprefix=X}
N 2270 230 2270 250 {lab=on}
C {devices/lab_pin.sym} 2270 230 0 0 {name=l136 sig_type=std_logic lab=on}
N 2210 280 2230 280 {lab=latch_n}
C {devices/lab_pin.sym} 2210 280 0 0 {name=l137 sig_type=std_logic lab=latch_n}
N 2270 310 2270 330 {lab=vss}
C {devices/lab_pin.sym} 2270 330 0 0 {name=l138 sig_type=std_logic lab=vss}
N 2270 280 2390 280 {lab=vss}
C {devices/lab_pin.sym} 2390 280 0 1 {name=l139 sig_type=std_logic lab=vss}
T {half the pmos} 2440 272 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 440 0 0 {name=Mbuf_dummy_p l=0.13u w=\{2*wnand\} ng=1 m=\{max(1,floor((copies+7)/8))\} model=sg13_lv_pmos spiceprefix=X}
N 2270 390 2270 410 {lab=vdd}
C {devices/lab_pin.sym} 2270 390 0 0 {name=l140 sig_type=std_logic lab=vdd}
N 2210 440 2230 440 {lab=on}
C {devices/lab_pin.sym} 2210 440 0 0 {name=l141 sig_type=std_logic lab=on}
N 2270 470 2270 490 {lab=off}
C {devices/lab_pin.sym} 2270 490 0 0 {name=l142 sig_type=std_logic lab=off}
N 2270 440 2390 440 {lab=vdd}
C {devices/lab_pin.sym} 2390 440 0 1 {name=l143 sig_type=std_logic lab=vdd}
T {half of Mbuf_p, the dummy gate may settle a cycle late} 2440 432 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 600 0 0 {name=Mbuf_dummy_n l=0.13u w=\{wnand\} ng=1 m=\{max(1,floor((copies+7)/8))\} model=sg13_lv_nmos spiceprefix=X}
N 2270 550 2270 570 {lab=off}
C {devices/lab_pin.sym} 2270 550 0 0 {name=l144 sig_type=std_logic lab=off}
N 2210 600 2230 600 {lab=on}
C {devices/lab_pin.sym} 2210 600 0 0 {name=l145 sig_type=std_logic lab=on}
N 2270 630 2270 650 {lab=vss}
C {devices/lab_pin.sym} 2270 650 0 0 {name=l146 sig_type=std_logic lab=vss}
N 2270 600 2390 600 {lab=vss}
C {devices/lab_pin.sym} 2390 600 0 1 {name=l147 sig_type=std_logic lab=vss}
T {half the pmos} 2440 592 0 0 0.2 0.2 {}
T {Dummy clock gate, out_dummy = clk and off, equal to the gate above} 2910 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2950 120 0 0 {name=Mdummy_nand_p1 l=0.13u w=\{wpnand\} ng=1 m=\{copies\} model=sg13_lv_pmos spiceprefix=X}
N 2970 70 2970 90 {lab=vdd}
C {devices/lab_pin.sym} 2970 70 0 0 {name=l88 sig_type=std_logic lab=vdd}
N 2910 120 2930 120 {lab=clk}
C {devices/lab_pin.sym} 2910 120 0 0 {name=l89 sig_type=std_logic lab=clk}
N 2970 150 2970 170 {lab=nand_dummy}
C {devices/lab_pin.sym} 2970 170 0 0 {name=l90 sig_type=std_logic lab=nand_dummy}
N 2970 120 3090 120 {lab=vdd}
C {devices/lab_pin.sym} 3090 120 0 1 {name=l91 sig_type=std_logic lab=vdd}
T {equal to Mnand_p1} 3140 112 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2950 280 0 0 {name=Mdummy_nand_p2 l=0.13u w=\{wnand\} ng=1 m=\{copies\} model=sg13_lv_pmos spiceprefix=X}
N 2970 230 2970 250 {lab=vdd}
C {devices/lab_pin.sym} 2970 230 0 0 {name=l92 sig_type=std_logic lab=vdd}
N 2910 280 2930 280 {lab=off}
C {devices/lab_pin.sym} 2910 280 0 0 {name=l93 sig_type=std_logic lab=off}
N 2970 310 2970 330 {lab=nand_dummy}
C {devices/lab_pin.sym} 2970 330 0 0 {name=l94 sig_type=std_logic lab=nand_dummy}
N 2970 280 3090 280 {lab=vdd}
C {devices/lab_pin.sym} 3090 280 0 1 {name=l95 sig_type=std_logic lab=vdd}
T {equal to Mnand_p2} 3140 272 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2950 440 0 0 {name=Mdummy_nand_n1 l=0.13u w=\{wnand\} ng=1 m=\{copies\} model=sg13_lv_nmos spiceprefix=X}
N 2970 390 2970 410 {lab=nand_dummy}
C {devices/lab_pin.sym} 2970 390 0 0 {name=l96 sig_type=std_logic lab=nand_dummy}
N 2910 440 2930 440 {lab=clk}
C {devices/lab_pin.sym} 2910 440 0 0 {name=l97 sig_type=std_logic lab=clk}
N 2970 470 2970 490 {lab=nand_dummy_mid}
C {devices/lab_pin.sym} 2970 490 0 0 {name=l98 sig_type=std_logic lab=nand_dummy_mid}
N 2970 440 3090 440 {lab=vss}
C {devices/lab_pin.sym} 3090 440 0 1 {name=l99 sig_type=std_logic lab=vss}
T {equal to Mnand_n1} 3140 432 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2950 600 0 0 {name=Mdummy_nand_n2 l=0.13u w=\{wnand\} ng=1 m=\{copies\} model=sg13_lv_nmos spiceprefix=X}
N 2970 550 2970 570 {lab=nand_dummy_mid}
C {devices/lab_pin.sym} 2970 550 0 0 {name=l100 sig_type=std_logic lab=nand_dummy_mid}
N 2910 600 2930 600 {lab=off}
C {devices/lab_pin.sym} 2910 600 0 0 {name=l101 sig_type=std_logic lab=off}
N 2970 630 2970 650 {lab=vss}
C {devices/lab_pin.sym} 2970 650 0 0 {name=l102 sig_type=std_logic lab=vss}
N 2970 600 3090 600 {lab=vss}
C {devices/lab_pin.sym} 3090 600 0 1 {name=l103 sig_type=std_logic lab=vss}
T {equal to Mnand_n2} 3140 592 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3650 280 0 0 {name=Mdummy_out_p l=0.13u w=\{wp\} ng=1 m=\{copies\} model=sg13_lv_pmos spiceprefix=X}
N 3670 230 3670 250 {lab=vdd}
C {devices/lab_pin.sym} 3670 230 0 0 {name=l104 sig_type=std_logic lab=vdd}
N 3610 280 3630 280 {lab=nand_dummy}
C {devices/lab_pin.sym} 3610 280 0 0 {name=l105 sig_type=std_logic lab=nand_dummy}
N 3670 310 3670 330 {lab=out_dummy}
C {devices/lab_pin.sym} 3670 330 0 0 {name=l106 sig_type=std_logic lab=out_dummy}
N 3670 280 3790 280 {lab=vdd}
C {devices/lab_pin.sym} 3790 280 0 1 {name=l107 sig_type=std_logic lab=vdd}
T {equal to Mout_p} 3840 272 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3650 440 0 0 {name=Mdummy_out_n l=0.13u w=\{wn\} ng=1 m=\{copies\} model=sg13_lv_nmos spiceprefix=X}
N 3670 390 3670 410 {lab=out_dummy}
C {devices/lab_pin.sym} 3670 390 0 0 {name=l108 sig_type=std_logic lab=out_dummy}
N 3610 440 3630 440 {lab=nand_dummy}
C {devices/lab_pin.sym} 3610 440 0 0 {name=l109 sig_type=std_logic lab=nand_dummy}
N 3670 470 3670 490 {lab=vss}
C {devices/lab_pin.sym} 3670 490 0 0 {name=l110 sig_type=std_logic lab=vss}
N 3670 440 3790 440 {lab=vss}
C {devices/lab_pin.sym} 3790 440 0 1 {name=l111 sig_type=std_logic lab=vss}
T {equal to Mout_n} 3840 432 0 0 0.2 0.2 {}
T {Every device from the nand on is built of equal single-finger copies (m), so its junctions scale with its width. The kit computes junction areas from w and ng.} 40 760 0 0 0.25 0.25 {}
T {The NOR, the pass gate and the keeper take clk_latch from clk_buf. Their load on the clock changes with clk_code, and on rf_clk it modulated the switch-gate pulses at 250 MHz through the source resistance. The clock gates keep rf_clk, whose load does not follow clk_code.} 40 820 0 0 0.25 0.25 {}
