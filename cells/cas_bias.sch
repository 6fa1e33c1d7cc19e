v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* cas_bias.sch   Cascode gate divider with hv diode
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -700 0 0 {name=p1 lab=vbias}
C {devices/opin.sym} 40 -670 0 0 {name=p2 lab=vcas}
C {devices/iopin.sym} 40 -640 0 0 {name=p3 lab=vss}
C {sg13g2_pr/rppd.sym} 200 -500 0 0 {name=Rtop[13:0] w=2u l=16.3u b=0 m=1 model=rppd spiceprefix=X body=vss}
N 200 -550 200 -530 {lab=vbias,upper[12:0]}
C {devices/lab_pin.sym} 200 -550 0 0 {name=l4 sig_type=std_logic lab=vbias,upper[12:0]}
N 200 -470 200 -450 {lab=upper[12:0],vcas}
C {devices/lab_pin.sym} 200 -450 0 0 {name=l5 sig_type=std_logic lab=upper[12:0],vcas}
T {14 of 30 equal units, about 2.1 kohm each} 350 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 -340 0 0 {name=Mdiode l=0.45u w=73.2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 200 -390 200 -370 {lab=vcas}
C {devices/lab_pin.sym} 200 -390 0 0 {name=l6 sig_type=std_logic lab=vcas}
N 140 -340 160 -340 {lab=vcas}
C {devices/lab_pin.sym} 140 -340 0 0 {name=l7 sig_type=std_logic lab=vcas}
N 200 -310 200 -290 {lab=divider}
C {devices/lab_pin.sym} 200 -290 0 0 {name=l8 sig_type=std_logic lab=divider}
N 200 -340 320 -340 {lab=vss}
C {devices/lab_pin.sym} 320 -340 0 1 {name=l9 sig_type=std_logic lab=vss}
T {four switch-unit hv fingers at about 37 uA, body at vss like the switches} 350 -348 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -180 0 0 {name=Rbottom[15:0] w=2u l=16.3u b=0 m=1 model=rppd spiceprefix=X body=vss}
N 200 -230 200 -210 {lab=divider,lower[14:0]}
C {devices/lab_pin.sym} 200 -230 0 0 {name=l10 sig_type=std_logic lab=divider,lower[14:0]}
N 200 -150 200 -130 {lab=lower[14:0],vss}
C {devices/lab_pin.sym} 200 -130 0 0 {name=l11 sig_type=std_logic lab=lower[14:0],vss}
T {16 of 30 units, set so that at fast with a 4.1 V drain peak the lv mid stays near 1.52 V and the hv near 2.91 V} 350 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -180 0 0 {name=Cdecouple w=75e-6 l=75e-6 m=12 model=cap_cmim spiceprefix=X}
N 800 -230 800 -210 {lab=vcas}
C {devices/lab_pin.sym} 800 -230 0 0 {name=l12 sig_type=std_logic lab=vcas}
N 800 -150 800 -130 {lab=vss}
C {devices/lab_pin.sym} 800 -130 0 0 {name=l13 sig_type=std_logic lab=vss}
T {largest plate, 12 copies give 102 pF, with 30 pF more in drac_core} 950 -200 0 0 0.2 0.2 {}
T {vcas sits one hv gate-source voltage above the divider node, so an off switch's middle node follows the divider and not the threshold} 40 -60 0 0 0.25 0.25 {}
T {Equal straight units set the ratio by count, so head and bend resistance cancel} 40 -20 0 0 0.25 0.25 {}
