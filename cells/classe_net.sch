v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* classe_net.sch   Class-E load network
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -760 0 0 {name=p1 lab=vdd_pa}
C {devices/iopin.sym} 40 -730 0 0 {name=p2 lab=drain}
C {devices/iopin.sym} 40 -700 0 0 {name=p3 lab=rf_out}
C {devices/iopin.sym} 40 -670 0 0 {name=p4 lab=vss}
C {devices/ind.sym} 200 -520 0 0 {name=Ldc value=0.705n m=1}
N 200 -570 200 -550 {lab=vdd_pa}
C {devices/lab_pin.sym} 200 -570 0 0 {name=l5 sig_type=std_logic lab=vdd_pa}
N 200 -490 200 -470 {lab=dc_feed}
C {devices/lab_pin.sym} 200 -470 0 0 {name=l6 sig_type=std_logic lab=dc_feed}
T {L_dc, DC feed} 330 -540 0 0 0.2 0.2 {}
C {devices/res.sym} 200 -400 0 0 {name=Rdc value=0.443 m=1}
N 200 -450 200 -430 {lab=dc_feed}
C {devices/lab_pin.sym} 200 -450 0 0 {name=l7 sig_type=std_logic lab=dc_feed}
N 200 -370 200 -350 {lab=drain}
C {devices/lab_pin.sym} 200 -350 0 0 {name=l8 sig_type=std_logic lab=drain}
T {L_dc loss, Q 20 at 2.0 GHz} 330 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -220 0 0 {name=Cshunt w=55.3e-6 l=55.3e-6 m=1 model=cap_cmim spiceprefix=X}
N 200 -270 200 -250 {lab=drain}
C {devices/lab_pin.sym} 200 -270 0 0 {name=l9 sig_type=std_logic lab=drain}
N 200 -190 200 -170 {lab=vss}
C {devices/lab_pin.sym} 200 -170 0 0 {name=l10 sig_type=std_logic lab=vss}
T {shunt C, 4.60 pF, solved with the array's own drain charge} 330 -240 0 0 0.2 0.2 {}
C {devices/ind.sym} 750 -520 0 0 {name=Ls value=3.17n m=1}
N 750 -570 750 -550 {lab=drain}
C {devices/lab_pin.sym} 750 -570 0 0 {name=l11 sig_type=std_logic lab=drain}
N 750 -490 750 -470 {lab=series_l}
C {devices/lab_pin.sym} 750 -470 0 0 {name=l12 sig_type=std_logic lab=series_l}
T {L_s, series resonator} 880 -540 0 0 0.2 0.2 {}
C {devices/res.sym} 750 -400 0 0 {name=Rs value=1.992 m=1}
N 750 -450 750 -430 {lab=series_l}
C {devices/lab_pin.sym} 750 -450 0 0 {name=l13 sig_type=std_logic lab=series_l}
N 750 -370 750 -350 {lab=series_c}
C {devices/lab_pin.sym} 750 -350 0 0 {name=l14 sig_type=std_logic lab=series_c}
T {L_s loss, Q 20 at 2.0 GHz} 880 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 750 -220 0 0 {name=C0 w=31.0e-6 l=31.0e-6 m=1 model=cap_cmim spiceprefix=X}
N 750 -270 750 -250 {lab=series_c}
C {devices/lab_pin.sym} 750 -270 0 0 {name=l15 sig_type=std_logic lab=series_c}
N 750 -190 750 -170 {lab=rf_out}
C {devices/lab_pin.sym} 750 -170 0 0 {name=l16 sig_type=std_logic lab=rf_out}
T {C_0, 1.45 pF, also cancels the reactance of L_m} 880 -240 0 0 0.2 0.2 {}
C {devices/ind.sym} 1250 -520 0 0 {name=Lm value=2.6n m=1}
N 1250 -570 1250 -550 {lab=rf_out}
C {devices/lab_pin.sym} 1250 -570 0 0 {name=l17 sig_type=std_logic lab=rf_out}
N 1250 -490 1250 -470 {lab=match_l}
C {devices/lab_pin.sym} 1250 -470 0 0 {name=l18 sig_type=std_logic lab=match_l}
T {L_m, turns 50 ohm down to the network's load} 1380 -540 0 0 0.2 0.2 {}
C {devices/res.sym} 1250 -400 0 0 {name=Rm value=1.634 m=1}
N 1250 -450 1250 -430 {lab=match_l}
C {devices/lab_pin.sym} 1250 -450 0 0 {name=l19 sig_type=std_logic lab=match_l}
N 1250 -370 1250 -350 {lab=vss}
C {devices/lab_pin.sym} 1250 -350 0 0 {name=l20 sig_type=std_logic lab=vss}
T {L_m loss, Q 20 at 2.0 GHz} 1380 -420 0 0 0.2 0.2 {}
T {Loss resistors are 2 pi f L / 20 at 2.0 GHz. Plates are square, C = 1.5 fF/um2 area + 40 aF/um edge.} 40 -80 0 0 0.25 0.25 {}
T {L_m sets R_L' = 50/(1 + (50/(w L_m))^2), which does not move with the cap_cmim corner.} 40 -50 0 0 0.25 0.25 {}
