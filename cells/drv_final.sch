v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* drv_final.sch   Last two taper inverters
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 40 -560 0 0 {name=p1 lab=in}
C {devices/opin.sym} 40 -530 0 0 {name=p2 lab=out}
C {devices/iopin.sym} 40 -500 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 40 -470 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -300 0 0 {name=M1_p l=0.13u w=\{wp1\} ng=\{ng1\} m=1 model=sg13_lv_pmos spiceprefix=X}
N 180 -270 180 -250 {lab=mid}
C {devices/lab_pin.sym} 180 -250 0 0 {name=l5 sig_type=std_logic lab=mid}
N 120 -300 140 -300 {lab=in}
C {devices/lab_pin.sym} 120 -300 0 0 {name=l6 sig_type=std_logic lab=in}
N 180 -350 180 -330 {lab=vdd}
C {devices/lab_pin.sym} 180 -350 0 0 {name=l7 sig_type=std_logic lab=vdd}
N 180 -300 300 -300 {lab=vdd}
C {devices/lab_pin.sym} 300 -300 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {pmos/nmos 1.8, taper about 2.5 to the output stage} 350 -308 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -180 0 0 {name=M1_n l=0.13u w=\{wn1\} ng=\{ng1\} m=1 model=sg13_lv_nmos spiceprefix=X}
N 180 -230 180 -210 {lab=mid}
C {devices/lab_pin.sym} 180 -230 0 0 {name=l9 sig_type=std_logic lab=mid}
N 120 -180 140 -180 {lab=in}
C {devices/lab_pin.sym} 120 -180 0 0 {name=l10 sig_type=std_logic lab=in}
N 180 -150 180 -130 {lab=vss}
C {devices/lab_pin.sym} 180 -130 0 0 {name=l11 sig_type=std_logic lab=vss}
N 180 -180 300 -180 {lab=vss}
C {devices/lab_pin.sym} 300 -180 0 1 {name=l12 sig_type=std_logic lab=vss}
T {taper about 2.5 to the output stage} 350 -188 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -300 0 0 {name=M2_p l=0.13u w=\{wp2\} ng=\{ng2\} m=1 model=sg13_lv_pmos spiceprefix=X}
N 880 -270 880 -250 {lab=out}
C {devices/lab_pin.sym} 880 -250 0 0 {name=l13 sig_type=std_logic lab=out}
N 820 -300 840 -300 {lab=mid}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l14 sig_type=std_logic lab=mid}
N 880 -350 880 -330 {lab=vdd}
C {devices/lab_pin.sym} 880 -350 0 0 {name=l15 sig_type=std_logic lab=vdd}
N 880 -300 1000 -300 {lab=vdd}
C {devices/lab_pin.sym} 1000 -300 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {pmos equal to nmos for equal rise and fall delay at the gate} 1050 -308 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 -180 0 0 {name=M2_n l=0.13u w=\{wn2\} ng=\{ng2\} m=1 model=sg13_lv_nmos spiceprefix=X}
N 880 -230 880 -210 {lab=out}
C {devices/lab_pin.sym} 880 -230 0 0 {name=l17 sig_type=std_logic lab=out}
N 820 -180 840 -180 {lab=mid}
C {devices/lab_pin.sym} 820 -180 0 0 {name=l18 sig_type=std_logic lab=mid}
N 880 -150 880 -130 {lab=vss}
C {devices/lab_pin.sym} 880 -130 0 0 {name=l19 sig_type=std_logic lab=vss}
N 880 -180 1000 -180 {lab=vss}
C {devices/lab_pin.sym} 1000 -180 0 1 {name=l20 sig_type=std_logic lab=vss}
T {drives the switch gate, taper about 2 to it} 1050 -188 0 0 0.2 0.2 {}
T {Defaults drive wlv=160u nglv=16 (about 0.26 pF). A quarter load takes wn1=2.1u wp1=4.15u ng1=1 wn2=8u wp2=8u ng2=3,} 40 -80 0 0 0.25 0.25 {}
T {a sixteenth wn1=1u wp1=1.6u ng1=1 wn2=2.9u wp2=3.1u ng2=1. A taper of 4 loses the pulse at ss, 1.08 V, 85 C.} 40 -50 0 0 0.25 0.25 {}
