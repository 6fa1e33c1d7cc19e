v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* drv_pre.sch   Code latch and clock gate
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 40 -1040 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} 40 -1010 0 0 {name=p2 lab=clk_code}
C {devices/ipin.sym} 40 -980 0 0 {name=p3 lab=bit}
C {devices/opin.sym} 40 -950 0 0 {name=p4 lab=out}
C {devices/iopin.sym} 40 -920 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 40 -890 0 0 {name=p6 lab=vss}
T {Latch enable, high while clk and clk_code are both low} 110 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -680 0 0 {name=Mnor_p1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 170 -650 170 -630 {lab=nor_mid}
C {devices/lab_pin.sym} 170 -630 0 0 {name=l7 sig_type=std_logic lab=nor_mid}
N 110 -680 130 -680 {lab=clk_code}
C {devices/lab_pin.sym} 110 -680 0 0 {name=l8 sig_type=std_logic lab=clk_code}
N 170 -730 170 -710 {lab=vdd}
C {devices/lab_pin.sym} 170 -730 0 0 {name=l9 sig_type=std_logic lab=vdd}
N 170 -680 290 -680 {lab=vdd}
C {devices/lab_pin.sym} 290 -680 0 1 {name=l10 sig_type=std_logic lab=vdd}
T {series pair, twice the nmos width} 340 -688 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -520 0 0 {name=Mnor_p2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 170 -490 170 -470 {lab=enable}
C {devices/lab_pin.sym} 170 -470 0 0 {name=l11 sig_type=std_logic lab=enable}
N 110 -520 130 -520 {lab=clk}
C {devices/lab_pin.sym} 110 -520 0 0 {name=l12 sig_type=std_logic lab=clk}
N 170 -570 170 -550 {lab=nor_mid}
C {devices/lab_pin.sym} 170 -570 0 0 {name=l13 sig_type=std_logic lab=nor_mid}
N 170 -520 290 -520 {lab=vdd}
C {devices/lab_pin.sym} 290 -520 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {series pair, twice the nmos width} 340 -528 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 -360 0 0 {name=Mnor_n1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 170 -410 170 -390 {lab=enable}
C {devices/lab_pin.sym} 170 -410 0 0 {name=l15 sig_type=std_logic lab=enable}
N 110 -360 130 -360 {lab=clk}
C {devices/lab_pin.sym} 110 -360 0 0 {name=l16 sig_type=std_logic lab=clk}
N 170 -330 170 -310 {lab=vss}
C {devices/lab_pin.sym} 170 -310 0 0 {name=l17 sig_type=std_logic lab=vss}
N 170 -360 290 -360 {lab=vss}
C {devices/lab_pin.sym} 290 -360 0 1 {name=l18 sig_type=std_logic lab=vss}
T {small, sets how soon the latch opens} 340 -368 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 -200 0 0 {name=Mnor_n2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 170 -250 170 -230 {lab=enable}
C {devices/lab_pin.sym} 170 -250 0 0 {name=l19 sig_type=std_logic lab=enable}
N 110 -200 130 -200 {lab=clk_code}
C {devices/lab_pin.sym} 110 -200 0 0 {name=l20 sig_type=std_logic lab=clk_code}
N 170 -170 170 -150 {lab=vss}
C {devices/lab_pin.sym} 170 -150 0 0 {name=l21 sig_type=std_logic lab=vss}
N 170 -200 290 -200 {lab=vss}
C {devices/lab_pin.sym} 290 -200 0 1 {name=l22 sig_type=std_logic lab=vss}
T {small, sets how soon the latch opens} 340 -208 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 -520 0 0 {name=Menable_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 870 -490 870 -470 {lab=enable_n}
C {devices/lab_pin.sym} 870 -470 0 0 {name=l23 sig_type=std_logic lab=enable_n}
N 810 -520 830 -520 {lab=enable}
C {devices/lab_pin.sym} 810 -520 0 0 {name=l24 sig_type=std_logic lab=enable}
N 870 -570 870 -550 {lab=vdd}
C {devices/lab_pin.sym} 870 -570 0 0 {name=l25 sig_type=std_logic lab=vdd}
N 870 -520 990 -520 {lab=vdd}
C {devices/lab_pin.sym} 990 -520 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {small, drives the pass and keeper gates} 1040 -528 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 -360 0 0 {name=Menable_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 870 -410 870 -390 {lab=enable_n}
C {devices/lab_pin.sym} 870 -410 0 0 {name=l27 sig_type=std_logic lab=enable_n}
N 810 -360 830 -360 {lab=enable}
C {devices/lab_pin.sym} 810 -360 0 0 {name=l28 sig_type=std_logic lab=enable}
N 870 -330 870 -310 {lab=vss}
C {devices/lab_pin.sym} 870 -310 0 0 {name=l29 sig_type=std_logic lab=vss}
N 870 -360 990 -360 {lab=vss}
C {devices/lab_pin.sym} 990 -360 0 1 {name=l30 sig_type=std_logic lab=vss}
T {small, drives the pass and keeper gates} 1040 -368 0 0 0.2 0.2 {}
T {Static latch, transmission gate in, clocked feedback} 1510 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 -680 0 0 {name=Mpass_n l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1570 -730 1570 -710 {lab=latch}
C {devices/lab_pin.sym} 1570 -730 0 0 {name=l31 sig_type=std_logic lab=latch}
N 1510 -680 1530 -680 {lab=enable}
C {devices/lab_pin.sym} 1510 -680 0 0 {name=l32 sig_type=std_logic lab=enable}
N 1570 -650 1570 -630 {lab=bit}
C {devices/lab_pin.sym} 1570 -630 0 0 {name=l33 sig_type=std_logic lab=bit}
N 1570 -680 1690 -680 {lab=vss}
C {devices/lab_pin.sym} 1690 -680 0 1 {name=l34 sig_type=std_logic lab=vss}
T {small, latch setup about 150 ps before clk} 1740 -688 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 -520 0 0 {name=Mpass_p l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1570 -490 1570 -470 {lab=latch}
C {devices/lab_pin.sym} 1570 -470 0 0 {name=l35 sig_type=std_logic lab=latch}
N 1510 -520 1530 -520 {lab=enable_n}
C {devices/lab_pin.sym} 1510 -520 0 0 {name=l36 sig_type=std_logic lab=enable_n}
N 1570 -570 1570 -550 {lab=bit}
C {devices/lab_pin.sym} 1570 -570 0 0 {name=l37 sig_type=std_logic lab=bit}
N 1570 -520 1690 -520 {lab=vdd}
C {devices/lab_pin.sym} 1690 -520 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {twice the nmos, passes a full high} 1740 -528 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 -360 0 0 {name=Mlatch_p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1570 -330 1570 -310 {lab=latch_n}
C {devices/lab_pin.sym} 1570 -310 0 0 {name=l39 sig_type=std_logic lab=latch_n}
N 1510 -360 1530 -360 {lab=latch}
C {devices/lab_pin.sym} 1510 -360 0 0 {name=l40 sig_type=std_logic lab=latch}
N 1570 -410 1570 -390 {lab=vdd}
C {devices/lab_pin.sym} 1570 -410 0 0 {name=l41 sig_type=std_logic lab=vdd}
N 1570 -360 1690 -360 {lab=vdd}
C {devices/lab_pin.sym} 1690 -360 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {near minimum, drives the keeper only} 1740 -368 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 -200 0 0 {name=Mlatch_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1570 -250 1570 -230 {lab=latch_n}
C {devices/lab_pin.sym} 1570 -250 0 0 {name=l43 sig_type=std_logic lab=latch_n}
N 1510 -200 1530 -200 {lab=latch}
C {devices/lab_pin.sym} 1510 -200 0 0 {name=l44 sig_type=std_logic lab=latch}
N 1570 -170 1570 -150 {lab=vss}
C {devices/lab_pin.sym} 1570 -150 0 0 {name=l45 sig_type=std_logic lab=vss}
N 1570 -200 1690 -200 {lab=vss}
C {devices/lab_pin.sym} 1690 -200 0 1 {name=l46 sig_type=std_logic lab=vss}
T {near minimum, drives the keeper only} 1740 -208 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 -680 0 0 {name=Mkeep_p1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2270 -650 2270 -630 {lab=keep_p}
C {devices/lab_pin.sym} 2270 -630 0 0 {name=l47 sig_type=std_logic lab=keep_p}
N 2210 -680 2230 -680 {lab=latch_n}
C {devices/lab_pin.sym} 2210 -680 0 0 {name=l48 sig_type=std_logic lab=latch_n}
N 2270 -730 2270 -710 {lab=vdd}
C {devices/lab_pin.sym} 2270 -730 0 0 {name=l49 sig_type=std_logic lab=vdd}
N 2270 -680 2390 -680 {lab=vdd}
C {devices/lab_pin.sym} 2390 -680 0 1 {name=l50 sig_type=std_logic lab=vdd}
T {minimum, only holds the level} 2440 -688 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 -520 0 0 {name=Mkeep_p2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2270 -490 2270 -470 {lab=latch}
C {devices/lab_pin.sym} 2270 -470 0 0 {name=l51 sig_type=std_logic lab=latch}
N 2210 -520 2230 -520 {lab=enable}
C {devices/lab_pin.sym} 2210 -520 0 0 {name=l52 sig_type=std_logic lab=enable}
N 2270 -570 2270 -550 {lab=keep_p}
C {devices/lab_pin.sym} 2270 -570 0 0 {name=l53 sig_type=std_logic lab=keep_p}
N 2270 -520 2390 -520 {lab=vdd}
C {devices/lab_pin.sym} 2390 -520 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {minimum, off while transparent} 2440 -528 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 -360 0 0 {name=Mkeep_n2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2270 -410 2270 -390 {lab=latch}
C {devices/lab_pin.sym} 2270 -410 0 0 {name=l55 sig_type=std_logic lab=latch}
N 2210 -360 2230 -360 {lab=enable_n}
C {devices/lab_pin.sym} 2210 -360 0 0 {name=l56 sig_type=std_logic lab=enable_n}
N 2270 -330 2270 -310 {lab=keep_n}
C {devices/lab_pin.sym} 2270 -310 0 0 {name=l57 sig_type=std_logic lab=keep_n}
N 2270 -360 2390 -360 {lab=vss}
C {devices/lab_pin.sym} 2390 -360 0 1 {name=l58 sig_type=std_logic lab=vss}
T {minimum, off while transparent} 2440 -368 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 -200 0 0 {name=Mkeep_n1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2270 -250 2270 -230 {lab=keep_n}
C {devices/lab_pin.sym} 2270 -250 0 0 {name=l59 sig_type=std_logic lab=keep_n}
N 2210 -200 2230 -200 {lab=latch_n}
C {devices/lab_pin.sym} 2210 -200 0 0 {name=l60 sig_type=std_logic lab=latch_n}
N 2270 -170 2270 -150 {lab=vss}
C {devices/lab_pin.sym} 2270 -150 0 0 {name=l61 sig_type=std_logic lab=vss}
N 2270 -200 2390 -200 {lab=vss}
C {devices/lab_pin.sym} 2390 -200 0 1 {name=l62 sig_type=std_logic lab=vss}
T {minimum, only holds the level} 2440 -208 0 0 0.2 0.2 {}
T {Clock gate, out = clk and latched bit} 2910 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2950 -680 0 0 {name=Mnand_p1 l=0.13u w=\{1.3*wnand\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2970 -650 2970 -630 {lab=nand}
C {devices/lab_pin.sym} 2970 -630 0 0 {name=l63 sig_type=std_logic lab=nand}
N 2910 -680 2930 -680 {lab=clk}
C {devices/lab_pin.sym} 2910 -680 0 0 {name=l64 sig_type=std_logic lab=clk}
N 2970 -730 2970 -710 {lab=vdd}
C {devices/lab_pin.sym} 2970 -730 0 0 {name=l65 sig_type=std_logic lab=vdd}
N 2970 -680 3090 -680 {lab=vdd}
C {devices/lab_pin.sym} 3090 -680 0 1 {name=l66 sig_type=std_logic lab=vdd}
T {drives every rising edge, 1.3 times the nmos} 3140 -688 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2950 -520 0 0 {name=Mnand_p2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2970 -490 2970 -470 {lab=nand}
C {devices/lab_pin.sym} 2970 -470 0 0 {name=l67 sig_type=std_logic lab=nand}
N 2910 -520 2930 -520 {lab=latch}
C {devices/lab_pin.sym} 2910 -520 0 0 {name=l68 sig_type=std_logic lab=latch}
N 2970 -570 2970 -550 {lab=vdd}
C {devices/lab_pin.sym} 2970 -570 0 0 {name=l69 sig_type=std_logic lab=vdd}
N 2970 -520 3090 -520 {lab=vdd}
C {devices/lab_pin.sym} 3090 -520 0 1 {name=l70 sig_type=std_logic lab=vdd}
T {minimum, only holds nand high for a 0 bit} 3140 -528 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2950 -360 0 0 {name=Mnand_n1 l=0.13u w=\{wnand\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2970 -410 2970 -390 {lab=nand}
C {devices/lab_pin.sym} 2970 -410 0 0 {name=l71 sig_type=std_logic lab=nand}
N 2910 -360 2930 -360 {lab=clk}
C {devices/lab_pin.sym} 2910 -360 0 0 {name=l72 sig_type=std_logic lab=clk}
N 2970 -330 2970 -310 {lab=nand_mid}
C {devices/lab_pin.sym} 2970 -310 0 0 {name=l73 sig_type=std_logic lab=nand_mid}
N 2970 -360 3090 -360 {lab=vss}
C {devices/lab_pin.sym} 3090 -360 0 1 {name=l74 sig_type=std_logic lab=vss}
T {clk next to the output, wnand scales with the switch} 3140 -368 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2950 -200 0 0 {name=Mnand_n2 l=0.13u w=\{wnand\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2970 -250 2970 -230 {lab=nand_mid}
C {devices/lab_pin.sym} 2970 -250 0 0 {name=l75 sig_type=std_logic lab=nand_mid}
N 2910 -200 2930 -200 {lab=latch}
C {devices/lab_pin.sym} 2910 -200 0 0 {name=l76 sig_type=std_logic lab=latch}
N 2970 -170 2970 -150 {lab=vss}
C {devices/lab_pin.sym} 2970 -150 0 0 {name=l77 sig_type=std_logic lab=vss}
N 2970 -200 3090 -200 {lab=vss}
C {devices/lab_pin.sym} 3090 -200 0 1 {name=l78 sig_type=std_logic lab=vss}
T {series with the clk nmos, same width} 3140 -208 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3650 -520 0 0 {name=Mout_p l=0.13u w=\{wp\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3670 -490 3670 -470 {lab=out}
C {devices/lab_pin.sym} 3670 -470 0 0 {name=l79 sig_type=std_logic lab=out}
N 3610 -520 3630 -520 {lab=nand}
C {devices/lab_pin.sym} 3610 -520 0 0 {name=l80 sig_type=std_logic lab=nand}
N 3670 -570 3670 -550 {lab=vdd}
C {devices/lab_pin.sym} 3670 -570 0 0 {name=l81 sig_type=std_logic lab=vdd}
N 3670 -520 3790 -520 {lab=vdd}
C {devices/lab_pin.sym} 3790 -520 0 1 {name=l82 sig_type=std_logic lab=vdd}
T {parameter, first taper stage toward the switch} 3840 -528 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3650 -360 0 0 {name=Mout_n l=0.13u w=\{wn\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3670 -410 3670 -390 {lab=out}
C {devices/lab_pin.sym} 3670 -410 0 0 {name=l83 sig_type=std_logic lab=out}
N 3610 -360 3630 -360 {lab=nand}
C {devices/lab_pin.sym} 3610 -360 0 0 {name=l84 sig_type=std_logic lab=nand}
N 3670 -330 3670 -310 {lab=vss}
C {devices/lab_pin.sym} 3670 -310 0 0 {name=l85 sig_type=std_logic lab=vss}
N 3670 -360 3790 -360 {lab=vss}
C {devices/lab_pin.sym} 3790 -360 0 1 {name=l86 sig_type=std_logic lab=vss}
T {parameter, first taper stage toward the switch} 3840 -368 0 0 0.2 0.2 {}
