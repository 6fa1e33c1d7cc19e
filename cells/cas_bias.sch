v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* cas_bias.sch   Cascode gate divider and decoupling
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -560 0 0 {name=p1 lab=vbias}
C {devices/opin.sym} 40 -530 0 0 {name=p2 lab=vcas}
C {devices/iopin.sym} 40 -500 0 0 {name=p3 lab=vss}
C {sg13g2_pr/rppd.sym} 200 -360 0 0 {name=Rtop[10:0] w=2u l=16.3u b=0 m=1 model=rppd spiceprefix=X body=vss}
N 200 -410 200 -390 {lab=vbias,upper[9:0]}
C {devices/lab_pin.sym} 200 -410 0 0 {name=l4 sig_type=std_logic lab=vbias,upper[9:0]}
N 200 -330 200 -310 {lab=upper[9:0],vcas}
C {devices/lab_pin.sym} 200 -310 0 0 {name=l5 sig_type=std_logic lab=upper[9:0],vcas}
T {11 of 31 equal units, about 2.1 kohm each} 350 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -200 0 0 {name=Rbottom[19:0] w=2u l=16.3u b=0 m=1 model=rppd spiceprefix=X body=vss}
N 200 -250 200 -230 {lab=vcas,lower[18:0]}
C {devices/lab_pin.sym} 200 -250 0 0 {name=l6 sig_type=std_logic lab=vcas,lower[18:0]}
N 200 -170 200 -150 {lab=lower[18:0],vss}
C {devices/lab_pin.sym} 200 -150 0 0 {name=l7 sig_type=std_logic lab=lower[18:0],vss}
T {20 of 31 units, so vcas = 0.645 vbias, which holds both lv and hv stress} 350 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 -200 0 0 {name=Cdecouple w=75e-6 l=75e-6 m=15 model=cap_cmim spiceprefix=X}
N 700 -250 700 -230 {lab=vcas}
C {devices/lab_pin.sym} 700 -250 0 0 {name=l8 sig_type=std_logic lab=vcas}
N 700 -170 700 -150 {lab=vss}
C {devices/lab_pin.sym} 700 -150 0 0 {name=l9 sig_type=std_logic lab=vss}
T {largest plate, 15 copies give 127 pF in 0.084 mm2} 850 -220 0 0 0.2 0.2 {}
T {Equal straight units set the ratio by count, so head and bend resistance cancel} 40 -60 0 0 0.25 0.25 {}
