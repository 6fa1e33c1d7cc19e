v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* drv_rail.sch   Regulated switch-gate rail
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -1370 0 0 {name=p1 lab=vbias}
C {devices/iopin.sym} 40 -1340 0 0 {name=p2 lab=vdd}
C {devices/ipin.sym} 40 -1310 0 0 {name=p3 lab=vcas}
C {devices/iopin.sym} 40 -1280 0 0 {name=p4 lab=vrail}
C {devices/iopin.sym} 40 -1250 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -1100 0 0 {name=Mbias w=10u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 220 -1050 220 -1070 {lab=pbias}
C {devices/lab_pin.sym} 220 -1050 0 0 {name=l1 sig_type=std_logic lab=pbias}
N 160 -1100 180 -1100 {lab=pbias}
C {devices/lab_pin.sym} 160 -1100 0 0 {name=l2 sig_type=std_logic lab=pbias}
N 220 -1150 220 -1130 {lab=vdd}
C {devices/lab_pin.sym} 220 -1150 0 0 {name=l3 sig_type=std_logic lab=vdd}
N 220 -1100 340 -1100 {lab=vdd}
C {devices/lab_pin.sym} 340 -1100 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {long channel so the three mirror outputs match} 390 -1108 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -960 0 0 {name=Mcopy_rep w=80u l=1u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
N 220 -910 220 -930 {lab=sense_rep}
C {devices/lab_pin.sym} 220 -910 0 0 {name=l5 sig_type=std_logic lab=sense_rep}
N 160 -960 180 -960 {lab=pbias}
C {devices/lab_pin.sym} 160 -960 0 0 {name=l6 sig_type=std_logic lab=pbias}
N 220 -1010 220 -990 {lab=vdd}
C {devices/lab_pin.sym} 220 -1010 0 0 {name=l7 sig_type=std_logic lab=vdd}
N 220 -960 340 -960 {lab=vdd}
C {devices/lab_pin.sym} 340 -960 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {eight times Mbias, 450 uA at tt, half a unit's full-code peak} 390 -968 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -820 0 0 {name=Mcopy_ref w=10u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 220 -770 220 -790 {lab=sense_ref}
C {devices/lab_pin.sym} 220 -770 0 0 {name=l9 sig_type=std_logic lab=sense_ref}
N 160 -820 180 -820 {lab=pbias}
C {devices/lab_pin.sym} 160 -820 0 0 {name=l10 sig_type=std_logic lab=pbias}
N 220 -870 220 -850 {lab=vdd}
C {devices/lab_pin.sym} 220 -870 0 0 {name=l11 sig_type=std_logic lab=vdd}
N 220 -820 340 -820 {lab=vdd}
C {devices/lab_pin.sym} 340 -820 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {equal to Mcopy_rep, so the two sense currents ratio out} 390 -828 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -680 0 0 {name=Mcopy_amp w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 220 -630 220 -650 {lab=nbias}
C {devices/lab_pin.sym} 220 -630 0 0 {name=l13 sig_type=std_logic lab=nbias}
N 160 -680 180 -680 {lab=pbias}
C {devices/lab_pin.sym} 160 -680 0 0 {name=l14 sig_type=std_logic lab=pbias}
N 220 -730 220 -710 {lab=vdd}
C {devices/lab_pin.sym} 220 -730 0 0 {name=l15 sig_type=std_logic lab=vdd}
N 220 -680 340 -680 {lab=vdd}
C {devices/lab_pin.sym} 340 -680 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {one fifth, about 11 uA into the hv bias chain} 390 -688 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -540 0 0 {name=Mnbias w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 220 -590 220 -570 {lab=nbias}
C {devices/lab_pin.sym} 220 -590 0 0 {name=l17 sig_type=std_logic lab=nbias}
N 160 -540 180 -540 {lab=nbias}
C {devices/lab_pin.sym} 160 -540 0 0 {name=l18 sig_type=std_logic lab=nbias}
N 220 -490 220 -510 {lab=vss}
C {devices/lab_pin.sym} 220 -490 0 0 {name=l19 sig_type=std_logic lab=vss}
N 220 -540 340 -540 {lab=vss}
C {devices/lab_pin.sym} 340 -540 0 1 {name=l20 sig_type=std_logic lab=vss}
T {hv diode so Msink matches its threshold} 390 -548 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -400 0 0 {name=Msink w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 220 -450 220 -430 {lab=sink}
C {devices/lab_pin.sym} 220 -450 0 0 {name=l21 sig_type=std_logic lab=sink}
N 160 -400 180 -400 {lab=nbias}
C {devices/lab_pin.sym} 160 -400 0 0 {name=l22 sig_type=std_logic lab=nbias}
N 220 -350 220 -370 {lab=vss}
C {devices/lab_pin.sym} 220 -350 0 0 {name=l23 sig_type=std_logic lab=vss}
N 220 -400 340 -400 {lab=vss}
C {devices/lab_pin.sym} 340 -400 0 1 {name=l24 sig_type=std_logic lab=vss}
T {under Mcascode_sink} 390 -408 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -260 0 0 {name=Mptail w=2u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 220 -210 220 -230 {lab=ptail}
C {devices/lab_pin.sym} 220 -210 0 0 {name=l25 sig_type=std_logic lab=ptail}
N 160 -260 180 -260 {lab=ptail}
C {devices/lab_pin.sym} 160 -260 0 0 {name=l26 sig_type=std_logic lab=ptail}
N 220 -310 220 -290 {lab=vbias}
C {devices/lab_pin.sym} 220 -310 0 0 {name=l27 sig_type=std_logic lab=vbias}
N 220 -260 340 -260 {lab=vbias}
C {devices/lab_pin.sym} 340 -260 0 1 {name=l28 sig_type=std_logic lab=vbias}
T {hv diode from vbias} 390 -268 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -120 0 0 {name=Mtail w=2u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 220 -70 220 -90 {lab=tail}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l29 sig_type=std_logic lab=tail}
N 160 -120 180 -120 {lab=ptail}
C {devices/lab_pin.sym} 160 -120 0 0 {name=l30 sig_type=std_logic lab=ptail}
N 220 -170 220 -150 {lab=vbias}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l31 sig_type=std_logic lab=vbias}
N 220 -120 340 -120 {lab=vbias}
C {devices/lab_pin.sym} 340 -120 0 1 {name=l32 sig_type=std_logic lab=vbias}
T {tail 9 uA at tt, sets the amplifier gm} 390 -128 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 20 0 0 {name=Mreplica_hv w=\{8*whv\} l=0.45u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
N 220 -30 220 -10 {lab=drain_rep}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l33 sig_type=std_logic lab=drain_rep}
N 160 20 180 20 {lab=cascode_ref}
C {devices/lab_pin.sym} 160 20 0 0 {name=l34 sig_type=std_logic lab=cascode_ref}
N 220 70 220 50 {lab=mid_rep}
C {devices/lab_pin.sym} 220 70 0 0 {name=l35 sig_type=std_logic lab=mid_rep}
N 220 20 340 20 {lab=vss}
C {devices/lab_pin.sym} 340 20 0 1 {name=l36 sig_type=std_logic lab=vss}
T {half a switch unit, hv gate at cascode_ref, wide so that its threshold mismatch moves vrail little} 390 12 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 160 0 0 {name=Mreplica_lv w=\{8*wlv\} l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 220 110 220 130 {lab=mid_rep}
C {devices/lab_pin.sym} 220 110 0 0 {name=l37 sig_type=std_logic lab=mid_rep}
N 160 160 180 160 {lab=vrail}
C {devices/lab_pin.sym} 160 160 0 0 {name=l38 sig_type=std_logic lab=vrail}
N 220 210 220 190 {lab=vss}
C {devices/lab_pin.sym} 220 210 0 0 {name=l39 sig_type=std_logic lab=vss}
N 220 160 340 160 {lab=vss}
C {devices/lab_pin.sym} 340 160 0 1 {name=l40 sig_type=std_logic lab=vss}
T {half a switch unit, lv gate at vrail, wide so that its threshold mismatch moves vrail little} 390 152 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 300 0 0 {name=Min_ref w=8u l=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 220 350 220 330 {lab=mirror}
C {devices/lab_pin.sym} 220 350 0 0 {name=l41 sig_type=std_logic lab=mirror}
N 160 300 180 300 {lab=sense_ref}
C {devices/lab_pin.sym} 160 300 0 0 {name=l42 sig_type=std_logic lab=sense_ref}
N 220 250 220 270 {lab=tail}
C {devices/lab_pin.sym} 220 250 0 0 {name=l43 sig_type=std_logic lab=tail}
N 220 300 340 300 {lab=vbias}
C {devices/lab_pin.sym} 340 300 0 1 {name=l44 sig_type=std_logic lab=vbias}
T {hv pair from vbias, large for gain and matching} 390 292 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 440 0 0 {name=Min_rep w=8u l=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 220 490 220 470 {lab=gate}
C {devices/lab_pin.sym} 220 490 0 0 {name=l45 sig_type=std_logic lab=gate}
N 160 440 180 440 {lab=sense_rep}
C {devices/lab_pin.sym} 160 440 0 0 {name=l46 sig_type=std_logic lab=sense_rep}
N 220 390 220 410 {lab=tail}
C {devices/lab_pin.sym} 220 390 0 0 {name=l47 sig_type=std_logic lab=tail}
N 220 440 340 440 {lab=vbias}
C {devices/lab_pin.sym} 340 440 0 1 {name=l48 sig_type=std_logic lab=vbias}
T {equal to Min_ref} 390 432 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 580 0 0 {name=Mload_ref w=20u l=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 220 530 220 550 {lab=mirror}
C {devices/lab_pin.sym} 220 530 0 0 {name=l49 sig_type=std_logic lab=mirror}
N 160 580 180 580 {lab=mirror}
C {devices/lab_pin.sym} 160 580 0 0 {name=l50 sig_type=std_logic lab=mirror}
N 220 630 220 610 {lab=vss}
C {devices/lab_pin.sym} 220 630 0 0 {name=l51 sig_type=std_logic lab=vss}
N 220 580 340 580 {lab=vss}
C {devices/lab_pin.sym} 340 580 0 1 {name=l52 sig_type=std_logic lab=vss}
T {long for gain, wide so the gate can be pulled to 0.15 V} 390 572 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 720 0 0 {name=Mload_out w=20u l=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 220 670 220 690 {lab=gate}
C {devices/lab_pin.sym} 220 670 0 0 {name=l53 sig_type=std_logic lab=gate}
N 160 720 180 720 {lab=mirror}
C {devices/lab_pin.sym} 160 720 0 0 {name=l54 sig_type=std_logic lab=mirror}
N 220 770 220 750 {lab=vss}
C {devices/lab_pin.sym} 220 770 0 0 {name=l55 sig_type=std_logic lab=vss}
N 220 720 340 720 {lab=vss}
C {devices/lab_pin.sym} 340 720 0 1 {name=l56 sig_type=std_logic lab=vss}
T {equal to Mload_ref} 390 712 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 860 0 0 {name=Mpass w=2000u l=0.13u ng=400 m=1 model=sg13_lv_pmos spiceprefix=X}
N 220 910 220 890 {lab=vrail}
C {devices/lab_pin.sym} 220 910 0 0 {name=l57 sig_type=std_logic lab=vrail}
N 160 860 180 860 {lab=gate}
C {devices/lab_pin.sym} 160 860 0 0 {name=l58 sig_type=std_logic lab=gate}
N 220 810 220 830 {lab=vdd}
C {devices/lab_pin.sym} 220 810 0 0 {name=l59 sig_type=std_logic lab=vdd}
N 220 860 340 860 {lab=vdd}
C {devices/lab_pin.sym} 340 860 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {under 30 mV dropout at 13 mA, ss, 85 C, gate at 0.15 V} 390 852 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 -1100 0 0 {name=Rbias w=1u l=33u b=0 m=1 model=rppd spiceprefix=X body=vss}
N 1300 -1150 1300 -1130 {lab=pbias}
C {devices/lab_pin.sym} 1300 -1150 0 0 {name=l61 sig_type=std_logic lab=pbias}
N 1300 -1070 1300 -1050 {lab=vss}
C {devices/lab_pin.sym} 1300 -1050 0 0 {name=l62 sig_type=std_logic lab=vss}
T {8.6 kohm, the mirror runs from vdd alone, so it cannot rest at zero} 1350 -1108 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 -960 0 0 {name=Rshift_rep w=1u l=23u b=0 m=8 model=rppd spiceprefix=X body=vss}
N 1300 -1010 1300 -990 {lab=sense_rep}
C {devices/lab_pin.sym} 1300 -1010 0 0 {name=l63 sig_type=std_logic lab=sense_rep}
N 1300 -930 1300 -910 {lab=drain_rep}
C {devices/lab_pin.sym} 1300 -910 0 0 {name=l64 sig_type=std_logic lab=drain_rep}
T {eight of Rshift_ref in parallel, the same 0.33 V lift at eight times the current} 1350 -968 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 -820 0 0 {name=Rshift_ref w=1u l=23u b=0 m=1 model=rppd spiceprefix=X body=vss}
N 1300 -870 1300 -850 {lab=sense_ref}
C {devices/lab_pin.sym} 1300 -870 0 0 {name=l65 sig_type=std_logic lab=sense_ref}
N 1300 -790 1300 -770 {lab=top_ref}
C {devices/lab_pin.sym} 1300 -770 0 0 {name=l66 sig_type=std_logic lab=top_ref}
T {equal to Rshift_rep} 1350 -828 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 -680 0 0 {name=Rref w=1u l=\{lref\} b=0 m=1 model=rppd spiceprefix=X body=vss}
N 1300 -730 1300 -710 {lab=top_ref}
C {devices/lab_pin.sym} 1300 -730 0 0 {name=l67 sig_type=std_logic lab=top_ref}
N 1300 -650 1300 -630 {lab=vss}
C {devices/lab_pin.sym} 1300 -630 0 0 {name=l68 sig_type=std_logic lab=vss}
T {target on-resistance, set for slow's rho in dropout at tt and fast} 1350 -688 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 -540 0 0 {name=Rbleed_top w=1u l=15.2u b=0 m=1 model=rppd spiceprefix=X body=vss}
N 1300 -590 1300 -570 {lab=vrail}
C {devices/lab_pin.sym} 1300 -590 0 0 {name=l69 sig_type=std_logic lab=vrail}
N 1300 -510 1300 -490 {lab=floor_sense}
C {devices/lab_pin.sym} 1300 -490 0 0 {name=l70 sig_type=std_logic lab=floor_sense}
T {about 0.1 mA with Rbleed_bottom, holds the pass devices on while rf_clk stops} 1350 -548 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 -400 0 0 {name=Ccomp w=40e-6 l=40e-6 m=1 model=cap_cmim spiceprefix=X}
N 1300 -450 1300 -430 {lab=gate}
C {devices/lab_pin.sym} 1300 -450 0 0 {name=l71 sig_type=std_logic lab=gate}
N 1300 -370 1300 -350 {lab=vrail}
C {devices/lab_pin.sym} 1300 -350 0 0 {name=l72 sig_type=std_logic lab=vrail}
T {2.4 pF Miller, crossover 0.2 to 1.2 MHz at any load} 1350 -408 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 -260 0 0 {name=Cdecouple w=75e-6 l=75e-6 m=25 model=cap_cmim spiceprefix=X}
N 1300 -310 1300 -290 {lab=vrail}
C {devices/lab_pin.sym} 1300 -310 0 0 {name=l73 sig_type=std_logic lab=vrail}
N 1300 -230 1300 -210 {lab=vss}
C {devices/lab_pin.sym} 1300 -210 0 0 {name=l74 sig_type=std_logic lab=vss}
T {212 pF, the rest sits in drac_core} 1350 -268 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2420 -1100 0 0 {name=Rfeed[49:0] w=1u l=10u b=0 m=1 model=rppd spiceprefix=X body=vss}
N 2420 -1150 2420 -1130 {lab=vbias,feed[48:0]}
C {devices/lab_pin.sym} 2420 -1150 0 0 {name=l75 sig_type=std_logic lab=vbias,feed[48:0]}
N 2420 -1070 2420 -1050 {lab=feed[48:0],floor}
C {devices/lab_pin.sym} 2420 -1050 0 0 {name=l76 sig_type=std_logic lab=feed[48:0],floor}
T {50 of 51 equal units from vbias, about 18 uA at 3.0 V} 2590 -1108 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -960 0 0 {name=Mfloor_diode w=120u l=0.13u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2420 -910 2420 -930 {lab=floor_base}
C {devices/lab_pin.sym} 2420 -910 0 0 {name=l79 sig_type=std_logic lab=floor_base}
N 2360 -960 2380 -960 {lab=floor_base}
C {devices/lab_pin.sym} 2360 -960 0 0 {name=l80 sig_type=std_logic lab=floor_base}
N 2420 -1010 2420 -990 {lab=floor}
C {devices/lab_pin.sym} 2420 -1010 0 0 {name=l81 sig_type=std_logic lab=floor}
N 2420 -960 2540 -960 {lab=floor}
C {devices/lab_pin.sym} 2540 -960 0 1 {name=l82 sig_type=std_logic lab=floor}
T {switch-gate PMOS length, wide for weak inversion, 0.04 to 0.13 uA/um} 2590 -968 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -820 0 0 {name=Mfloor_tail w=2u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2420 -770 2420 -790 {lab=floor_tail}
C {devices/lab_pin.sym} 2420 -770 0 0 {name=l83 sig_type=std_logic lab=floor_tail}
N 2360 -820 2380 -820 {lab=ptail}
C {devices/lab_pin.sym} 2360 -820 0 0 {name=l84 sig_type=std_logic lab=ptail}
N 2420 -870 2420 -850 {lab=vbias}
C {devices/lab_pin.sym} 2420 -870 0 0 {name=l85 sig_type=std_logic lab=vbias}
N 2420 -820 2540 -820 {lab=vbias}
C {devices/lab_pin.sym} 2540 -820 0 1 {name=l86 sig_type=std_logic lab=vbias}
T {equal to Mtail} 2590 -828 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -680 0 0 {name=Mfloor_in_sense w=8u l=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2420 -630 2420 -650 {lab=floor_mirror}
C {devices/lab_pin.sym} 2420 -630 0 0 {name=l87 sig_type=std_logic lab=floor_mirror}
N 2360 -680 2380 -680 {lab=floor_sense}
C {devices/lab_pin.sym} 2360 -680 0 0 {name=l88 sig_type=std_logic lab=floor_sense}
N 2420 -730 2420 -710 {lab=floor_tail}
C {devices/lab_pin.sym} 2420 -730 0 0 {name=l89 sig_type=std_logic lab=floor_tail}
N 2420 -680 2540 -680 {lab=vbias}
C {devices/lab_pin.sym} 2540 -680 0 1 {name=l90 sig_type=std_logic lab=vbias}
T {equal to Min_ref} 2590 -688 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -540 0 0 {name=Mfloor_in_ref w=8u l=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2420 -490 2420 -510 {lab=floor_gate}
C {devices/lab_pin.sym} 2420 -490 0 0 {name=l91 sig_type=std_logic lab=floor_gate}
N 2360 -540 2380 -540 {lab=floor}
C {devices/lab_pin.sym} 2360 -540 0 0 {name=l92 sig_type=std_logic lab=floor}
N 2420 -590 2420 -570 {lab=floor_tail}
C {devices/lab_pin.sym} 2420 -590 0 0 {name=l93 sig_type=std_logic lab=floor_tail}
N 2420 -540 2540 -540 {lab=vbias}
C {devices/lab_pin.sym} 2540 -540 0 1 {name=l94 sig_type=std_logic lab=vbias}
T {equal to Min_rep} 2590 -548 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -400 0 0 {name=Mfloor_load_ref w=20u l=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2420 -450 2420 -430 {lab=floor_mirror}
C {devices/lab_pin.sym} 2420 -450 0 0 {name=l95 sig_type=std_logic lab=floor_mirror}
N 2360 -400 2380 -400 {lab=floor_mirror}
C {devices/lab_pin.sym} 2360 -400 0 0 {name=l96 sig_type=std_logic lab=floor_mirror}
N 2420 -350 2420 -370 {lab=vss}
C {devices/lab_pin.sym} 2420 -350 0 0 {name=l97 sig_type=std_logic lab=vss}
N 2420 -400 2540 -400 {lab=vss}
C {devices/lab_pin.sym} 2540 -400 0 1 {name=l98 sig_type=std_logic lab=vss}
T {equal to Mload_ref} 2590 -408 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -260 0 0 {name=Mfloor_load_out w=20u l=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2420 -310 2420 -290 {lab=floor_gate}
C {devices/lab_pin.sym} 2420 -310 0 0 {name=l99 sig_type=std_logic lab=floor_gate}
N 2360 -260 2380 -260 {lab=floor_mirror}
C {devices/lab_pin.sym} 2360 -260 0 0 {name=l100 sig_type=std_logic lab=floor_mirror}
N 2420 -210 2420 -230 {lab=vss}
C {devices/lab_pin.sym} 2420 -210 0 0 {name=l101 sig_type=std_logic lab=vss}
N 2420 -260 2540 -260 {lab=vss}
C {devices/lab_pin.sym} 2540 -260 0 1 {name=l102 sig_type=std_logic lab=vss}
T {equal to Mload_ref} 2590 -268 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -120 0 0 {name=Mpass_floor w=2000u l=0.13u ng=400 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2420 -70 2420 -90 {lab=vrail}
C {devices/lab_pin.sym} 2420 -70 0 0 {name=l103 sig_type=std_logic lab=vrail}
N 2360 -120 2380 -120 {lab=floor_gate}
C {devices/lab_pin.sym} 2360 -120 0 0 {name=l104 sig_type=std_logic lab=floor_gate}
N 2420 -170 2420 -150 {lab=vdd}
C {devices/lab_pin.sym} 2420 -170 0 0 {name=l105 sig_type=std_logic lab=vdd}
N 2420 -120 2540 -120 {lab=vdd}
C {devices/lab_pin.sym} 2540 -120 0 1 {name=l106 sig_type=std_logic lab=vdd}
T {equal to Mpass, so that with 55 mV across it at slow_cold the floor loop keeps 25 dB of gain} 2590 -128 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 20 0 0 {name=Mcascode_sink w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2420 -30 2420 -10 {lab=ptail}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l111 sig_type=std_logic lab=ptail}
N 2360 20 2380 20 {lab=vcas}
C {devices/lab_pin.sym} 2360 20 0 0 {name=l112 sig_type=std_logic lab=vcas}
N 2420 70 2420 50 {lab=sink}
C {devices/lab_pin.sym} 2420 70 0 0 {name=l113 sig_type=std_logic lab=sink}
N 2420 20 2540 20 {lab=vss}
C {devices/lab_pin.sym} 2540 20 0 1 {name=l114 sig_type=std_logic lab=vss}
T {gate on vcas holds Msink under 1.5 V, also while vdd is down and vbias is up} 2590 12 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3500 -1100 0 0 {name=Rbleed_bottom w=1u l=15.65u b=0 m=1 model=rppd spiceprefix=X body=vss}
N 3500 -1150 3500 -1130 {lab=floor_sense}
C {devices/lab_pin.sym} 3500 -1150 0 0 {name=l107 sig_type=std_logic lab=floor_sense}
N 3500 -1070 3500 -1050 {lab=vss}
C {devices/lab_pin.sym} 3500 -1050 0 0 {name=l108 sig_type=std_logic lab=vss}
T {taps vrail at 1/1.97 for the floor amplifier, a 1.03 V floor at slow_cold} 3550 -1108 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3500 -960 0 0 {name=Ccomp_floor w=40e-6 l=40e-6 m=1 model=cap_cmim spiceprefix=X}
N 3500 -1010 3500 -990 {lab=floor_gate}
C {devices/lab_pin.sym} 3500 -1010 0 0 {name=l109 sig_type=std_logic lab=floor_gate}
N 3500 -930 3500 -910 {lab=vrail}
C {devices/lab_pin.sym} 3500 -910 0 0 {name=l110 sig_type=std_logic lab=vrail}
T {equal to Ccomp} 3550 -968 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3480 -820 0 0 {name=Mref_src w=2u l=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3500 -870 3500 -850 {lab=vbias}
C {devices/lab_pin.sym} 3500 -870 0 0 {name=l204 sig_type=std_logic lab=vbias}
N 3440 -820 3460 -820 {lab=ptail}
C {devices/lab_pin.sym} 3440 -820 0 0 {name=l205 sig_type=std_logic lab=ptail}
N 3500 -770 3500 -790 {lab=cascode_ref}
C {devices/lab_pin.sym} 3500 -770 0 0 {name=l206 sig_type=std_logic lab=cascode_ref}
N 3500 -820 3620 -820 {lab=vbias}
C {devices/lab_pin.sym} 3620 -820 0 1 {name=l207 sig_type=std_logic lab=vbias}
T {equal to Mtail, so the reference current does not follow vbias} 3670 -828 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3480 -540 0 0 {name=Mref_top w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3500 -590 3500 -570 {lab=cascode_ref}
C {devices/lab_pin.sym} 3500 -590 0 0 {name=l208 sig_type=std_logic lab=cascode_ref}
N 3440 -540 3460 -540 {lab=cascode_ref}
C {devices/lab_pin.sym} 3440 -540 0 0 {name=l209 sig_type=std_logic lab=cascode_ref}
N 3500 -490 3500 -510 {lab=ref_mid}
C {devices/lab_pin.sym} 3500 -490 0 0 {name=l210 sig_type=std_logic lab=ref_mid}
N 3500 -540 3620 -540 {lab=vss}
C {devices/lab_pin.sym} 3620 -540 0 1 {name=l211 sig_type=std_logic lab=vss}
T {two hv diodes set cascode_ref near vcas at the bottom of the vbias range} 3670 -548 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3480 -400 0 0 {name=Mref_bottom w=4u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3500 -450 3500 -430 {lab=ref_mid}
C {devices/lab_pin.sym} 3500 -450 0 0 {name=l212 sig_type=std_logic lab=ref_mid}
N 3440 -400 3460 -400 {lab=ref_mid}
C {devices/lab_pin.sym} 3440 -400 0 0 {name=l213 sig_type=std_logic lab=ref_mid}
N 3500 -350 3500 -370 {lab=vss}
C {devices/lab_pin.sym} 3500 -350 0 0 {name=l214 sig_type=std_logic lab=vss}
N 3500 -400 3620 -400 {lab=vss}
C {devices/lab_pin.sym} 3620 -400 0 1 {name=l215 sig_type=std_logic lab=vss}
T {equal to Mref_top} 3670 -408 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3480 -260 0 0 {name=Mref_guard w=1u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3500 -310 3500 -290 {lab=vcas}
C {devices/lab_pin.sym} 3500 -310 0 0 {name=l216 sig_type=std_logic lab=vcas}
N 3440 -260 3460 -260 {lab=vcas}
C {devices/lab_pin.sym} 3440 -260 0 0 {name=l217 sig_type=std_logic lab=vcas}
N 3500 -210 3500 -230 {lab=cascode_ref}
C {devices/lab_pin.sym} 3500 -210 0 0 {name=l218 sig_type=std_logic lab=cascode_ref}
N 3500 -260 3620 -260 {lab=vss}
C {devices/lab_pin.sym} 3620 -260 0 1 {name=l219 sig_type=std_logic lab=vss}
T {off in operation, holds cascode_ref up from vcas while vdd is down so that Mref_src stays within its rating} 3670 -268 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3500 -680 0 0 {name=Cref w=20e-6 l=20e-6 m=1 model=cap_cmim spiceprefix=X}
N 3500 -730 3500 -710 {lab=cascode_ref}
C {devices/lab_pin.sym} 3500 -730 0 0 {name=l220 sig_type=std_logic lab=cascode_ref}
N 3500 -650 3500 -630 {lab=vss}
C {devices/lab_pin.sym} 3500 -630 0 0 {name=l221 sig_type=std_logic lab=vss}
T {0.6 pF decoupling} 3550 -688 0 0 0.2 0.2 {}
T {The loop holds the replica's on-resistance at Rref, both fed the same mirror current} 40 1000 0 0 0.25 0.25 {}
T {The replica's cascode gate takes cascode_ref, which does not follow vbias, because the array's output does not rise with vcas while the replica's DC conductance does} 40 1240 0 0 0.25 0.25 {}
T {Both amplifiers run from vbias, and an output cannot rise above its tail node (1.8 to 2.3 V), which turns off either pass device at any vdd} 40 1040 0 0 0.25 0.25 {}
T {The floor loop keeps vrail at or above 1.97 times the floor node, floor_base plus the source-gate voltage of Mfloor_diode, which rises with the switch-gate PMOS threshold at ss and cold} 40 1080 0 0 0.25 0.25 {}
T {Whichever loop asks for more current conducts, and the other amplifier turns its own pass device off} 40 1120 0 0 0.25 0.25 {}
T {The diode and floor_base hang from vbias on one rppd string, so the floor does not follow vdd and rises by about 30 mV from VBIAS 3.0 to 3.6 V at fast and cold, where the array loses output as vcas rises} 40 1160 0 0 0.25 0.25 {}
T {Mcascode_sink keeps Msink's drain near vcas less one hv threshold, so every drain-source voltage stays within its rating at the operating point in either power-up order, though not during a fast VBIAS ramp} 40 1200 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2420 160 0 0 {name=Rbase w=1u l=10u b=0 m=1 model=rppd spiceprefix=X body=vss}
N 2420 110 2420 130 {lab=floor_base}
C {devices/lab_pin.sym} 2420 110 0 0 {name=l77 sig_type=std_logic lab=floor_base}
N 2420 190 2420 210 {lab=vss}
C {devices/lab_pin.sym} 2420 210 0 0 {name=l78 sig_type=std_logic lab=vss}
T {one unit, lifts the diode by about 50 mV at 3.0 V} 2590 152 0 0 0.2 0.2 {}
