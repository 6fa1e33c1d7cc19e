v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* cascode_sw.sch   Cascoded switch, lv under hv
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 40 -460 0 0 {name=p1 lab=gate}
C {devices/ipin.sym} 40 -430 0 0 {name=p2 lab=vcas}
C {devices/iopin.sym} 40 -400 0 0 {name=p3 lab=drain}
C {devices/iopin.sym} 40 -370 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -300 0 0 {name=Mhv l=0.45u w=\{whv\} ng=\{nghv\} m=1 model=sg13_hv_nmos spiceprefix=X}
N 220 -350 220 -330 {lab=drain}
C {devices/lab_pin.sym} 220 -350 0 0 {name=l5 sig_type=std_logic lab=drain}
N 160 -300 180 -300 {lab=vcas}
C {devices/lab_pin.sym} 160 -300 0 0 {name=l6 sig_type=std_logic lab=vcas}
N 220 -270 220 -250 {lab=mid}
C {devices/lab_pin.sym} 220 -250 0 0 {name=l7 sig_type=std_logic lab=mid}
N 220 -300 340 -300 {lab=vss}
C {devices/lab_pin.sym} 340 -300 0 1 {name=l8 sig_type=std_logic lab=vss}
T {minimum hv length, holds the drain swing above vcas} 390 -308 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -150 0 0 {name=Mlv l=0.13u w=\{wlv\} ng=\{nglv\} m=1 model=sg13_lv_nmos spiceprefix=X}
N 220 -200 220 -180 {lab=mid}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l9 sig_type=std_logic lab=mid}
N 160 -150 180 -150 {lab=gate}
C {devices/lab_pin.sym} 160 -150 0 0 {name=l10 sig_type=std_logic lab=gate}
N 220 -120 220 -100 {lab=vss}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l11 sig_type=std_logic lab=vss}
N 220 -150 340 -150 {lab=vss}
C {devices/lab_pin.sym} 340 -150 0 1 {name=l12 sig_type=std_logic lab=vss}
T {minimum lv length for the lowest on-resistance} 390 -158 0 0 0.2 0.2 {}
T {Width and finger count of both devices follow the array weight} 40 -40 0 0 0.25 0.25 {}
