v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* drv_final.sch   Last two inverters and dummy gates
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 40 -1100 0 0 {name=p1 lab=in}
C {devices/ipin.sym} 40 -1070 0 0 {name=p2 lab=in_dummy}
C {devices/opin.sym} 40 -1040 0 0 {name=p3 lab=out}
C {devices/iopin.sym} 40 -1010 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 40 -980 0 0 {name=p5 lab=vrail}
C {devices/iopin.sym} 40 -950 0 0 {name=p6 lab=vss}
C {devices/iopin.sym} 40 -920 0 0 {name=p7 lab=mid}
C {devices/iopin.sym} 40 -890 0 0 {name=p8 lab=mid_dummy}
C {devices/iopin.sym} 40 -860 0 0 {name=p9 lab=gate_dummy}
T {mid, mid_dummy and gate_dummy are ports only so that drac_core can pad their wiring} 200 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -300 0 0 {name=M1_p l=0.13u w=\{wp1\} ng=1 m=\{copies\} model=sg13_lv_pmos spiceprefix=X}
N 180 -350 180 -330 {lab=vdd}
C {devices/lab_pin.sym} 180 -350 0 0 {name=l7 sig_type=std_logic lab=vdd}
N 120 -300 140 -300 {lab=in}
C {devices/lab_pin.sym} 120 -300 0 0 {name=l8 sig_type=std_logic lab=in}
N 180 -270 180 -250 {lab=mid}
C {devices/lab_pin.sym} 180 -250 0 0 {name=l9 sig_type=std_logic lab=mid}
N 180 -300 300 -300 {lab=vdd}
C {devices/lab_pin.sym} 300 -300 0 1 {name=l10 sig_type=std_logic lab=vdd}
T {sized with wn1 for equal rise and fall delay} 350 -308 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -140 0 0 {name=M1_n l=0.13u w=\{wn1\} ng=1 m=\{copies\} model=sg13_lv_nmos spiceprefix=X}
N 180 -190 180 -170 {lab=mid}
C {devices/lab_pin.sym} 180 -190 0 0 {name=l11 sig_type=std_logic lab=mid}
N 120 -140 140 -140 {lab=in}
C {devices/lab_pin.sym} 120 -140 0 0 {name=l12 sig_type=std_logic lab=in}
N 180 -110 180 -90 {lab=vss}
C {devices/lab_pin.sym} 180 -90 0 0 {name=l13 sig_type=std_logic lab=vss}
N 180 -140 300 -140 {lab=vss}
C {devices/lab_pin.sym} 300 -140 0 1 {name=l14 sig_type=std_logic lab=vss}
T {taper about 2 to the switch-gate stage} 350 -148 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -300 0 0 {name=M2_p l=0.13u w=\{wp2\} ng=1 m=\{copies\} model=sg13_lv_pmos spiceprefix=X}
N 880 -350 880 -330 {lab=vrail}
C {devices/lab_pin.sym} 880 -350 0 0 {name=l15 sig_type=std_logic lab=vrail}
N 820 -300 840 -300 {lab=mid}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l16 sig_type=std_logic lab=mid}
N 880 -270 880 -250 {lab=out}
C {devices/lab_pin.sym} 880 -250 0 0 {name=l17 sig_type=std_logic lab=out}
N 880 -300 1000 -300 {lab=vrail}
C {devices/lab_pin.sym} 1000 -300 0 1 {name=l18 sig_type=std_logic lab=vrail}
T {wider than wn2, its gate swings to vdd but its source is vrail} 1050 -308 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 -140 0 0 {name=M2_n l=0.13u w=\{wn2\} ng=1 m=\{copies\} model=sg13_lv_nmos spiceprefix=X}
N 880 -190 880 -170 {lab=out}
C {devices/lab_pin.sym} 880 -190 0 0 {name=l19 sig_type=std_logic lab=out}
N 820 -140 840 -140 {lab=mid}
C {devices/lab_pin.sym} 820 -140 0 0 {name=l20 sig_type=std_logic lab=mid}
N 880 -110 880 -90 {lab=vss}
C {devices/lab_pin.sym} 880 -90 0 0 {name=l21 sig_type=std_logic lab=vss}
N 880 -140 1000 -140 {lab=vss}
C {devices/lab_pin.sym} 1000 -140 0 1 {name=l22 sig_type=std_logic lab=vss}
T {drives the switch gate, taper about 3 to it} 1050 -148 0 0 0.2 0.2 {}
T {Dummy pair, equal to the pair above, loads vrail and vdd while the bit is 0} 40 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 200 0 0 {name=Mdummy1_p l=0.13u w=\{wp1\} ng=1 m=\{copies\} model=sg13_lv_pmos spiceprefix=X}
N 180 150 180 170 {lab=vdd}
C {devices/lab_pin.sym} 180 150 0 0 {name=l23 sig_type=std_logic lab=vdd}
N 120 200 140 200 {lab=in_dummy}
C {devices/lab_pin.sym} 120 200 0 0 {name=l24 sig_type=std_logic lab=in_dummy}
N 180 230 180 250 {lab=mid_dummy}
C {devices/lab_pin.sym} 180 250 0 0 {name=l25 sig_type=std_logic lab=mid_dummy}
N 180 200 300 200 {lab=vdd}
C {devices/lab_pin.sym} 300 200 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {equal to M1_p} 350 192 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 360 0 0 {name=Mdummy1_n l=0.13u w=\{wn1\} ng=1 m=\{copies\} model=sg13_lv_nmos spiceprefix=X}
N 180 310 180 330 {lab=mid_dummy}
C {devices/lab_pin.sym} 180 310 0 0 {name=l27 sig_type=std_logic lab=mid_dummy}
N 120 360 140 360 {lab=in_dummy}
C {devices/lab_pin.sym} 120 360 0 0 {name=l28 sig_type=std_logic lab=in_dummy}
N 180 390 180 410 {lab=vss}
C {devices/lab_pin.sym} 180 410 0 0 {name=l29 sig_type=std_logic lab=vss}
N 180 360 300 360 {lab=vss}
C {devices/lab_pin.sym} 300 360 0 1 {name=l30 sig_type=std_logic lab=vss}
T {equal to M1_n} 350 352 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 200 0 0 {name=Mdummy2_p l=0.13u w=\{wp2\} ng=1 m=\{copies\} model=sg13_lv_pmos spiceprefix=X}
N 880 150 880 170 {lab=vrail}
C {devices/lab_pin.sym} 880 150 0 0 {name=l31 sig_type=std_logic lab=vrail}
N 820 200 840 200 {lab=mid_dummy}
C {devices/lab_pin.sym} 820 200 0 0 {name=l32 sig_type=std_logic lab=mid_dummy}
N 880 230 880 250 {lab=gate_dummy}
C {devices/lab_pin.sym} 880 250 0 0 {name=l33 sig_type=std_logic lab=gate_dummy}
N 880 200 1000 200 {lab=vrail}
C {devices/lab_pin.sym} 1000 200 0 1 {name=l34 sig_type=std_logic lab=vrail}
T {equal to M2_p} 1050 192 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 360 0 0 {name=Mdummy2_n l=0.13u w=\{wn2\} ng=1 m=\{copies\} model=sg13_lv_nmos spiceprefix=X}
N 880 310 880 330 {lab=gate_dummy}
C {devices/lab_pin.sym} 880 310 0 0 {name=l35 sig_type=std_logic lab=gate_dummy}
N 820 360 840 360 {lab=mid_dummy}
C {devices/lab_pin.sym} 820 360 0 0 {name=l36 sig_type=std_logic lab=mid_dummy}
N 880 390 880 410 {lab=vss}
C {devices/lab_pin.sym} 880 410 0 0 {name=l37 sig_type=std_logic lab=vss}
N 880 360 1000 360 {lab=vss}
C {devices/lab_pin.sym} 1000 360 0 1 {name=l38 sig_type=std_logic lab=vss}
T {equal to M2_n} 1050 352 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 280 0 0 {name=Mdummy_gate l=0.13u w=\{0.53*wsw\} ng=\{nglv/2\} m=1 model=sg13_lv_nmos spiceprefix=X}
N 1580 230 1580 250 {lab=vss}
C {devices/lab_pin.sym} 1580 230 0 0 {name=l39 sig_type=std_logic lab=vss}
N 1520 280 1540 280 {lab=gate_dummy}
C {devices/lab_pin.sym} 1520 280 0 0 {name=l40 sig_type=std_logic lab=gate_dummy}
N 1580 310 1580 330 {lab=vss}
C {devices/lab_pin.sym} 1580 330 0 0 {name=l41 sig_type=std_logic lab=vss}
N 1580 280 1700 280 {lab=vss}
C {devices/lab_pin.sym} 1700 280 0 1 {name=l42 sig_type=std_logic lab=vss}
T {0.53 of the switch's lv width, split with Mdummy_drain on the extracted core} 1750 272 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 120 0 0 {name=Mdummy_pullup l=0.13u w=\{wn1\} ng=1 m=\{copies\} model=sg13_lv_pmos spiceprefix=X}
N 2380 70 2380 90 {lab=vdd}
C {devices/lab_pin.sym} 2380 70 0 0 {name=l43 sig_type=std_logic lab=vdd}
N 2320 120 2340 120 {lab=gate_dummy}
C {devices/lab_pin.sym} 2320 120 0 0 {name=l44 sig_type=std_logic lab=gate_dummy}
N 2380 150 2380 170 {lab=drain_dummy}
C {devices/lab_pin.sym} 2380 170 0 0 {name=l45 sig_type=std_logic lab=drain_dummy}
N 2380 120 2500 120 {lab=vdd}
C {devices/lab_pin.sym} 2500 120 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {equal to M1_n, refills drain_dummy to vdd once the gate has fallen} 2550 112 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 280 0 0 {name=Mdummy_drain l=0.13u w=\{0.53*wsw\} ng=\{nglv/2\} m=1 model=sg13_lv_nmos spiceprefix=X}
N 2380 230 2380 250 {lab=drain_dummy}
C {devices/lab_pin.sym} 2380 230 0 0 {name=l47 sig_type=std_logic lab=drain_dummy}
N 2320 280 2340 280 {lab=gate_dummy}
C {devices/lab_pin.sym} 2320 280 0 0 {name=l48 sig_type=std_logic lab=gate_dummy}
N 2380 310 2380 330 {lab=vss}
C {devices/lab_pin.sym} 2380 330 0 0 {name=l49 sig_type=std_logic lab=vss}
N 2380 280 2500 280 {lab=vss}
C {devices/lab_pin.sym} 2500 280 0 1 {name=l50 sig_type=std_logic lab=vss}
T {0.53 of the switch's lv width, carries the drain-side share of the switch's gate charge} 2550 272 0 0 0.2 0.2 {}
T {Every driver device is built of equal single-finger copies (m), so its junctions scale with its width. The two dummy gates share the switch's lv fingers (nglv) half and half.} 40 520 0 0 0.25 0.25 {}
T {A switch gate also takes charge through its drain overlap, because the switch's middle node falls as the gate rises. A dummy with its drain on vss misses that share (21 % at tt), and a wider one tracks it at only one corner. The drain of Mdummy_drain is pulled to vdd while its gate is low, and the device pulls it down as the gate rises, so its share moves with the corner much as the switch's does.} 40 580 0 0 0.25 0.25 {}
