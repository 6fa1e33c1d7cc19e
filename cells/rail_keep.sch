v {xschem version=3.4.7 file_version=1.2
* ============================================================================
* rail_keep.sch   Keep-alive load on vrail while rf_clk stops
* ============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 40 -1370 0 0 {name=p1 lab=clk}
C {devices/iopin.sym} 40 -1340 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} 40 -1310 0 0 {name=p3 lab=vrail}
C {devices/iopin.sym} 40 -1280 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -1100 0 0 {name=Mwake w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 220 -1150 220 -1130 {lab=idle}
C {devices/lab_pin.sym} 220 -1150 0 0 {name=l1 sig_type=std_logic lab=idle}
N 160 -1100 180 -1100 {lab=clk}
C {devices/lab_pin.sym} 160 -1100 0 0 {name=l2 sig_type=std_logic lab=clk}
N 220 -1050 220 -1070 {lab=vss}
C {devices/lab_pin.sym} 220 -1050 0 0 {name=l3 sig_type=std_logic lab=vss}
N 220 -1100 340 -1100 {lab=vss}
C {devices/lab_pin.sym} 340 -1100 0 1 {name=l4 sig_type=std_logic lab=vss}
T {empties idle within each clk pulse, about 5 fF on rf_clk} 390 -1108 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -960 0 0 {name=Mkeep w=120u l=0.13u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
N 220 -1010 220 -990 {lab=load}
C {devices/lab_pin.sym} 220 -1010 0 0 {name=l5 sig_type=std_logic lab=load}
N 160 -960 180 -960 {lab=idle}
C {devices/lab_pin.sym} 160 -960 0 0 {name=l6 sig_type=std_logic lab=idle}
N 220 -910 220 -930 {lab=vss}
C {devices/lab_pin.sym} 220 -910 0 0 {name=l7 sig_type=std_logic lab=vss}
N 220 -960 340 -960 {lab=vss}
C {devices/lab_pin.sym} 340 -960 0 1 {name=l8 sig_type=std_logic lab=vss}
T {5 to 11 ohm over the corners, wide so that Rkeep sets the load} 390 -968 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 -1100 0 0 {name=Ridle w=1u l=77u b=0 m=1 model=rppd spiceprefix=X body=vss}
N 1300 -1150 1300 -1130 {lab=vdd}
C {devices/lab_pin.sym} 1300 -1150 0 0 {name=l9 sig_type=std_logic lab=vdd}
N 1300 -1070 1300 -1050 {lab=idle}
C {devices/lab_pin.sym} 1300 -1050 0 0 {name=l10 sig_type=std_logic lab=idle}
T {20 kohm, refills idle's 0.2 pF in about 4 ns} 1350 -1108 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 -960 0 0 {name=Rkeep w=20u l=5u b=0 m=1 model=rppd spiceprefix=X body=vss}
N 1300 -1010 1300 -990 {lab=vrail}
C {devices/lab_pin.sym} 1300 -1010 0 0 {name=l11 sig_type=std_logic lab=vrail}
N 1300 -930 1300 -910 {lab=load}
C {devices/lab_pin.sym} 1300 -910 0 0 {name=l12 sig_type=std_logic lab=load}
T {62 to 76 ohm over the corners, with Mkeep about 1/(2 GHz times 6.5 pF)} 1350 -968 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 -820 0 0 {name=Cwire_idle value=5f m=1}
N 1300 -870 1300 -850 {lab=idle}
C {devices/lab_pin.sym} 1300 -870 0 0 {name=l13 sig_type=std_logic lab=idle}
N 1300 -790 1300 -770 {lab=vss}
C {devices/lab_pin.sym} 1300 -770 0 0 {name=l14 sig_type=std_logic lab=vss}
T {estimated, 60 um of Metal1 and Metal2 along Mkeep's gates} 1350 -828 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 -680 0 0 {name=Cwire_clk value=10f m=1}
N 1300 -730 1300 -710 {lab=clk}
C {devices/lab_pin.sym} 1300 -730 0 0 {name=l15 sig_type=std_logic lab=clk}
N 1300 -650 1300 -630 {lab=vss}
C {devices/lab_pin.sym} 1300 -630 0 0 {name=l16 sig_type=std_logic lab=vss}
T {estimated, 60 um stub from the rf_clk tree} 1350 -688 0 0 0.2 0.2 {}
T {Mkeep and Rkeep load vrail with about the switching current of the 20 switch-gate stages while rf_clk stops, so the pass devices of drv_rail stay at their running current and vrail does not fall when rf_clk starts. The load is 11.6 to 12.6 mA over the corners} 40 -500 0 0 0.25 0.25 {}
T {Every clk pulse pulls idle to vss and turns Mkeep off. Once clk stops low, Ridle recharges idle and the load returns within about 4 ns} 40 -460 0 0 0.25 0.25 {}
T {clk must rest low while it is stopped. A clock stopped high leaves Mkeep off, and vrail then droops when rf_clk starts, as it would without this cell} 40 -420 0 0 0.25 0.25 {}
T {At 2.0 GHz with 37.5 % high time, idle peaks at 0.13 to 0.18 V in each 312 ps low phase, well under Mkeep's threshold, so the load stays off while the clock runs. Ridle then draws about 60 uA from vdd} 40 -380 0 0 0.25 0.25 {}
T {Rkeep sets most of the load, so the load scales with vrail as the switching current does. The kit computes junction areas from w and ng} 40 -340 0 0 0.25 0.25 {}
