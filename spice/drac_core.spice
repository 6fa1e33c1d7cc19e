* ============================================================================
* drac_core.spice   Drawn core, switch array and final drivers
* ============================================================================

* Every driver and gate wire is one unit chain, scaled by its segment, times
* its switch's units, so every gate sees the same pulse.
* The switch-gate stage runs from vrail, whose load does not change with the
* code because each driver's dummy pair pulses a load while the bit is 0 that
* draws the charge of its switch's gate, the share taken through the falling
* middle node included.

.subckt drac_core in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 in16 in17 in18 in19
+ ind0 ind1 ind2 ind3 ind4 ind5 ind6 ind7 ind8 ind9 ind10 ind11 ind12 ind13 ind14 ind15 ind16 ind17 ind18 ind19
+ vcas drain vdd vrail vss
+ s0=0.6827 s1=0.6877 s2=0.7924 s3=1.8372

* ratios to the lv width of one switch unit
.param wu_lv   = 15.75u
.param first_n = 0.09
.param first_p = 0.22
* The switch-gate stage leans to its pull-up, because with the wiring pads
* 0.5 against 0.1 narrowed the tt pulse to 180 ps and cost 1 dB at slow_cold.
.param last_n  = 0.09
.param last_p  = 0.56
* A switch unit's driver is f copies of one finger, with f set so that every
* segment's finger is about 0.33 of a unit (0.312 to 0.355). With one finger
* a unit, the small segments' narrow fingers carry relatively more fixed
* junction perimeter and their pulses ran late. At 0.3 the last segment's
* finger came out at 0.281 and its pulses ran 10 to 18 ps narrower than the
* other segments' at slow_cold. Under 0.24 the smallest drv_pre device falls
* below the kit's 0.15 um.
.param finger  = 0.33
.param f0      = {max(1, floor(s0/finger + 0.5))}
.param f1      = {max(1, floor(s1/finger + 0.5))}
.param f2      = {max(1, floor(s2/finger + 0.5))}
.param f3      = {max(1, floor(s3/finger + 0.5))}

* ----------------------------------------------------------------------------
* Switch array
* ----------------------------------------------------------------------------

xarray g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 vcas drain vss sw_array
+ s0={s0} s1={s1} s2={s2} s3={s3}

* ----------------------------------------------------------------------------
* Final drivers, segment 0
* ----------------------------------------------------------------------------

xd0   in0   ind0   g0   vdd  vrail  vss  mid0  mid_dummy0  gate_dummy0  drv_final
+ wn1={first_n*s0*wu_lv/f0}  wp1={first_p*s0*wu_lv/f0}  wn2={last_n*s0*wu_lv/f0}  wp2={last_p*s0*wu_lv/f0}
+ copies={1*f0}  wsw={1*s0*wu_lv}  nglv=2
xd1   in1   ind1   g1   vdd  vrail  vss  mid1  mid_dummy1  gate_dummy1  drv_final
+ wn1={first_n*s0*wu_lv/f0}  wp1={first_p*s0*wu_lv/f0}  wn2={last_n*s0*wu_lv/f0}  wp2={last_p*s0*wu_lv/f0}
+ copies={2*f0}  wsw={2*s0*wu_lv}  nglv=4
xd2   in2   ind2   g2   vdd  vrail  vss  mid2  mid_dummy2  gate_dummy2  drv_final
+ wn1={first_n*s0*wu_lv/f0}  wp1={first_p*s0*wu_lv/f0}  wn2={last_n*s0*wu_lv/f0}  wp2={last_p*s0*wu_lv/f0}
+ copies={4*f0}  wsw={4*s0*wu_lv}  nglv=8
xd3   in3   ind3   g3   vdd  vrail  vss  mid3  mid_dummy3  gate_dummy3  drv_final
+ wn1={first_n*s0*wu_lv/f0}  wp1={first_p*s0*wu_lv/f0}  wn2={last_n*s0*wu_lv/f0}  wp2={last_p*s0*wu_lv/f0}
+ copies={8*f0}  wsw={8*s0*wu_lv}  nglv=16
xd4   in4   ind4   g4   vdd  vrail  vss  mid4  mid_dummy4  gate_dummy4  drv_final
+ wn1={first_n*s0*wu_lv/f0}  wp1={first_p*s0*wu_lv/f0}  wn2={last_n*s0*wu_lv/f0}  wp2={last_p*s0*wu_lv/f0}
+ copies={16*f0}  wsw={16*s0*wu_lv}  nglv=32

* ----------------------------------------------------------------------------
* Final drivers, segment 1
* ----------------------------------------------------------------------------

xd5   in5   ind5   g5   vdd  vrail  vss  mid5  mid_dummy5  gate_dummy5  drv_final
+ wn1={first_n*s1*wu_lv/f1}  wp1={first_p*s1*wu_lv/f1}  wn2={last_n*s1*wu_lv/f1}  wp2={last_p*s1*wu_lv/f1}
+ copies={1*f1}  wsw={1*s1*wu_lv}  nglv=2
xd6   in6   ind6   g6   vdd  vrail  vss  mid6  mid_dummy6  gate_dummy6  drv_final
+ wn1={first_n*s1*wu_lv/f1}  wp1={first_p*s1*wu_lv/f1}  wn2={last_n*s1*wu_lv/f1}  wp2={last_p*s1*wu_lv/f1}
+ copies={2*f1}  wsw={2*s1*wu_lv}  nglv=4
xd7   in7   ind7   g7   vdd  vrail  vss  mid7  mid_dummy7  gate_dummy7  drv_final
+ wn1={first_n*s1*wu_lv/f1}  wp1={first_p*s1*wu_lv/f1}  wn2={last_n*s1*wu_lv/f1}  wp2={last_p*s1*wu_lv/f1}
+ copies={4*f1}  wsw={4*s1*wu_lv}  nglv=8
xd8   in8   ind8   g8   vdd  vrail  vss  mid8  mid_dummy8  gate_dummy8  drv_final
+ wn1={first_n*s1*wu_lv/f1}  wp1={first_p*s1*wu_lv/f1}  wn2={last_n*s1*wu_lv/f1}  wp2={last_p*s1*wu_lv/f1}
+ copies={8*f1}  wsw={8*s1*wu_lv}  nglv=16
xd9   in9   ind9   g9   vdd  vrail  vss  mid9  mid_dummy9  gate_dummy9  drv_final
+ wn1={first_n*s1*wu_lv/f1}  wp1={first_p*s1*wu_lv/f1}  wn2={last_n*s1*wu_lv/f1}  wp2={last_p*s1*wu_lv/f1}
+ copies={16*f1}  wsw={16*s1*wu_lv}  nglv=32

* ----------------------------------------------------------------------------
* Final drivers, segment 2
* ----------------------------------------------------------------------------

xd10  in10  ind10  g10  vdd  vrail  vss  mid10  mid_dummy10  gate_dummy10  drv_final
+ wn1={first_n*s2*wu_lv/f2}  wp1={first_p*s2*wu_lv/f2}  wn2={last_n*s2*wu_lv/f2}  wp2={last_p*s2*wu_lv/f2}
+ copies={1*f2}  wsw={1*s2*wu_lv}  nglv=2
xd11  in11  ind11  g11  vdd  vrail  vss  mid11  mid_dummy11  gate_dummy11  drv_final
+ wn1={first_n*s2*wu_lv/f2}  wp1={first_p*s2*wu_lv/f2}  wn2={last_n*s2*wu_lv/f2}  wp2={last_p*s2*wu_lv/f2}
+ copies={2*f2}  wsw={2*s2*wu_lv}  nglv=4
xd12  in12  ind12  g12  vdd  vrail  vss  mid12  mid_dummy12  gate_dummy12  drv_final
+ wn1={first_n*s2*wu_lv/f2}  wp1={first_p*s2*wu_lv/f2}  wn2={last_n*s2*wu_lv/f2}  wp2={last_p*s2*wu_lv/f2}
+ copies={4*f2}  wsw={4*s2*wu_lv}  nglv=8
xd13  in13  ind13  g13  vdd  vrail  vss  mid13  mid_dummy13  gate_dummy13  drv_final
+ wn1={first_n*s2*wu_lv/f2}  wp1={first_p*s2*wu_lv/f2}  wn2={last_n*s2*wu_lv/f2}  wp2={last_p*s2*wu_lv/f2}
+ copies={8*f2}  wsw={8*s2*wu_lv}  nglv=16
xd14  in14  ind14  g14  vdd  vrail  vss  mid14  mid_dummy14  gate_dummy14  drv_final
+ wn1={first_n*s2*wu_lv/f2}  wp1={first_p*s2*wu_lv/f2}  wn2={last_n*s2*wu_lv/f2}  wp2={last_p*s2*wu_lv/f2}
+ copies={16*f2}  wsw={16*s2*wu_lv}  nglv=32

* ----------------------------------------------------------------------------
* Final drivers, segment 3
* ----------------------------------------------------------------------------

xd15  in15  ind15  g15  vdd  vrail  vss  mid15  mid_dummy15  gate_dummy15  drv_final
+ wn1={first_n*s3*wu_lv/f3}  wp1={first_p*s3*wu_lv/f3}  wn2={last_n*s3*wu_lv/f3}  wp2={last_p*s3*wu_lv/f3}
+ copies={1*f3}  wsw={1*s3*wu_lv}  nglv=2
xd16  in16  ind16  g16  vdd  vrail  vss  mid16  mid_dummy16  gate_dummy16  drv_final
+ wn1={first_n*s3*wu_lv/f3}  wp1={first_p*s3*wu_lv/f3}  wn2={last_n*s3*wu_lv/f3}  wp2={last_p*s3*wu_lv/f3}
+ copies={2*f3}  wsw={2*s3*wu_lv}  nglv=4
xd17  in17  ind17  g17  vdd  vrail  vss  mid17  mid_dummy17  gate_dummy17  drv_final
+ wn1={first_n*s3*wu_lv/f3}  wp1={first_p*s3*wu_lv/f3}  wn2={last_n*s3*wu_lv/f3}  wp2={last_p*s3*wu_lv/f3}
+ copies={4*f3}  wsw={4*s3*wu_lv}  nglv=8
xd18  in18  ind18  g18  vdd  vrail  vss  mid18  mid_dummy18  gate_dummy18  drv_final
+ wn1={first_n*s3*wu_lv/f3}  wp1={first_p*s3*wu_lv/f3}  wn2={last_n*s3*wu_lv/f3}  wp2={last_p*s3*wu_lv/f3}
+ copies={8*f3}  wsw={8*s3*wu_lv}  nglv=16
xd19  in19  ind19  g19  vdd  vrail  vss  mid19  mid_dummy19  gate_dummy19  drv_final
+ wn1={first_n*s3*wu_lv/f3}  wp1={first_p*s3*wu_lv/f3}  wn2={last_n*s3*wu_lv/f3}  wp2={last_p*s3*wu_lv/f3}
+ copies={16*f3}  wsw={16*s3*wu_lv}  nglv=32

* ----------------------------------------------------------------------------
* Decoupling
* ----------------------------------------------------------------------------

* about 100 pF on vrail and 30 pF on vcas, placed next to the switch-gate
* stages because their edges draw peaks of about 150 mA
xc_vrail  vrail  vss  cap_cmim  w=75e-6  l=75e-6  m=12
xc_vcas   vcas   vss  cap_cmim  w=71e-6  l=71e-6  m=4

* ----------------------------------------------------------------------------
* Wiring pads
* ----------------------------------------------------------------------------

* The drawn wiring of a chain grows as a fixed part plus a part that scales
* with the bit, so the small bits carried relatively more of it and switched
* late. Every net of bits 1 and up gets a pad to vss that brings its wiring
* to bit 0's times the bit's weight, sized from the extracted core with the
* pads in place, to within 0.3 fF. A dummy net is padded to its switch-side
* net's target, bit 0 included, because the gate run up to the switch leaves
* gate_dummy with less wire than g, and the rail's load must not follow the
* code. Pads of 4.1 fF and more are cap_cmim with the top plate on vss.
* Smaller ones are bare Metal5 plates, given here as the capacitance that
* the layout script draws, and left out of LVS.
xpad_g1             vss  g1             cap_cmim  w=1.60u  l=1.62u
xpad_gate_dummy1    vss  gate_dummy1    cap_cmim  w=1.60u  l=2.40u
xpad_g2             vss  g2             cap_cmim  w=1.60u  l=5.34u
xpad_gate_dummy2    vss  gate_dummy2    cap_cmim  w=1.60u  l=6.07u
xpad_mid2           vss  mid2           cap_cmim  w=1.60u  l=1.71u
xpad_mid_dummy2     vss  mid_dummy2     cap_cmim  w=1.60u  l=1.74u
xpad_g3             vss  g3             cap_cmim  w=2.80u  l=7.80u
xpad_gate_dummy3    vss  gate_dummy3    cap_cmim  w=2.84u  l=7.80u
xpad_in3            vss  in3            cap_cmim  w=1.60u  l=2.23u
xpad_ind3           vss  ind3           cap_cmim  w=1.60u  l=2.22u
xpad_mid3           vss  mid3           cap_cmim  w=1.60u  l=4.47u
xpad_mid_dummy3     vss  mid_dummy3     cap_cmim  w=1.60u  l=4.47u
xpad_g4             vss  g4             cap_cmim  w=6.28u  l=7.88u
xpad_gate_dummy4    vss  gate_dummy4    cap_cmim  w=6.05u  l=7.88u
xpad_in4            vss  in4            cap_cmim  w=1.60u  l=5.05u
xpad_ind4           vss  ind4           cap_cmim  w=1.60u  l=5.03u
xpad_mid4           vss  mid4           cap_cmim  w=2.04u  l=7.74u
xpad_mid_dummy4     vss  mid_dummy4     cap_cmim  w=2.04u  l=7.74u
xpad_g6             vss  g6             cap_cmim  w=1.60u  l=1.60u
xpad_gate_dummy6    vss  gate_dummy6    cap_cmim  w=1.60u  l=2.41u
xpad_g7             vss  g7             cap_cmim  w=1.60u  l=5.41u
xpad_gate_dummy7    vss  gate_dummy7    cap_cmim  w=1.60u  l=6.16u
xpad_mid7           vss  mid7           cap_cmim  w=1.60u  l=1.81u
xpad_mid_dummy7     vss  mid_dummy7     cap_cmim  w=1.60u  l=1.86u
xpad_g8             vss  g8             cap_cmim  w=2.83u  l=7.80u
xpad_gate_dummy8    vss  gate_dummy8    cap_cmim  w=2.87u  l=7.80u
xpad_in8            vss  in8            cap_cmim  w=1.60u  l=2.25u
xpad_ind8           vss  ind8           cap_cmim  w=1.60u  l=2.23u
xpad_mid8           vss  mid8           cap_cmim  w=1.60u  l=4.52u
xpad_mid_dummy8     vss  mid_dummy8     cap_cmim  w=1.60u  l=4.53u
xpad_g9             vss  g9             cap_cmim  w=6.34u  l=7.88u
xpad_gate_dummy9    vss  gate_dummy9    cap_cmim  w=6.11u  l=7.88u
xpad_in9            vss  in9            cap_cmim  w=1.60u  l=5.07u
xpad_ind9           vss  ind9           cap_cmim  w=1.60u  l=5.05u
xpad_mid9           vss  mid9           cap_cmim  w=2.06u  l=7.75u
xpad_mid_dummy9     vss  mid_dummy9     cap_cmim  w=2.06u  l=7.75u
xpad_g11            vss  g11            cap_cmim  w=1.60u  l=2.34u
xpad_gate_dummy11   vss  gate_dummy11   cap_cmim  w=1.60u  l=3.33u
xpad_g12            vss  g12            cap_cmim  w=1.60u  l=6.97u
xpad_gate_dummy12   vss  gate_dummy12   cap_cmim  w=1.60u  l=7.68u
xpad_mid12          vss  mid12          cap_cmim  w=1.60u  l=2.75u
xpad_mid_dummy12    vss  mid_dummy12    cap_cmim  w=1.60u  l=2.80u
xpad_g13            vss  g13            cap_cmim  w=3.51u  l=7.83u
xpad_gate_dummy13   vss  gate_dummy13   cap_cmim  w=3.56u  l=7.83u
xpad_in13           vss  in13           cap_cmim  w=1.60u  l=3.33u
xpad_ind13          vss  ind13          cap_cmim  w=1.60u  l=3.32u
xpad_mid13          vss  mid13          cap_cmim  w=1.60u  l=6.18u
xpad_mid_dummy13    vss  mid_dummy13    cap_cmim  w=1.60u  l=6.31u
xpad_g14            vss  g14            cap_cmim  w=7.56u  l=7.89u
xpad_gate_dummy14   vss  gate_dummy14   cap_cmim  w=7.50u  l=7.89u
xpad_in14           vss  in14           cap_cmim  w=1.60u  l=7.14u
xpad_ind14          vss  ind14          cap_cmim  w=1.60u  l=7.13u
xpad_mid14          vss  mid14          cap_cmim  w=2.79u  l=7.80u
xpad_mid_dummy14    vss  mid_dummy14    cap_cmim  w=2.82u  l=7.80u
xpad_g15            vss  g15            cap_cmim  w=1.60u  l=3.19u
xpad_gate_dummy15   vss  gate_dummy15   cap_cmim  w=1.60u  l=4.02u
xpad_g16            vss  g16            cap_cmim  w=1.78u  l=7.72u
xpad_gate_dummy16   vss  gate_dummy16   cap_cmim  w=1.87u  l=7.73u
xpad_mid16          vss  mid16          cap_cmim  w=1.60u  l=2.23u
xpad_mid_dummy16    vss  mid_dummy16    cap_cmim  w=1.60u  l=2.27u
xpad_g17            vss  g17            cap_cmim  w=4.26u  l=7.85u
xpad_gate_dummy17   vss  gate_dummy17   cap_cmim  w=4.14u  l=7.85u
xpad_in17           vss  in17           cap_cmim  w=1.60u  l=2.69u
xpad_ind17          vss  ind17          cap_cmim  w=1.60u  l=2.68u
xpad_mid17          vss  mid17          cap_cmim  w=1.60u  l=5.52u
xpad_mid_dummy17    vss  mid_dummy17    cap_cmim  w=1.60u  l=5.52u
xpad_g18            vss  g18            cap_cmim  w=9.04u  l=7.90u
xpad_gate_dummy18   vss  gate_dummy18   cap_cmim  w=8.63u  l=7.90u
xpad_in18           vss  in18           cap_cmim  w=1.60u  l=5.92u
xpad_ind18          vss  ind18          cap_cmim  w=1.60u  l=5.89u
xpad_mid18          vss  mid18          cap_cmim  w=2.48u  l=7.78u
xpad_mid_dummy18    vss  mid_dummy18    cap_cmim  w=2.48u  l=7.78u
xpad_g19            vss  g19            cap_cmim  w=18.57u  l=7.92u
xpad_gate_dummy19   vss  gate_dummy19   cap_cmim  w=17.60u  l=7.92u
xpad_in19           vss  in19           cap_cmim  w=2.65u  l=7.79u
xpad_ind19          vss  ind19          cap_cmim  w=2.64u  l=7.79u
xpad_mid19          vss  mid19          cap_cmim  w=5.27u  l=7.87u
xpad_mid_dummy19    vss  mid_dummy19    cap_cmim  w=5.28u  l=7.87u
cpad_gate_dummy0    gate_dummy0    vss  2.56f
cpad_in1            in1            vss  1.25f
cpad_ind1           ind1           vss  1.20f
cpad_mid1           mid1           vss  2.16f
cpad_mid_dummy1     mid_dummy1     vss  2.24f
cpad_in2            in2            vss  3.05f
cpad_ind2           ind2           vss  3.00f
cpad_gate_dummy5    gate_dummy5    vss  2.66f
cpad_in6            in6            vss  1.50f
cpad_ind6           ind6           vss  1.44f
cpad_mid6           mid6           vss  1.92f
cpad_mid_dummy6     mid_dummy6     vss  2.33f
cpad_in7            in7            vss  3.15f
cpad_ind7           ind7           vss  3.01f
cpad_g10            g10            vss  1.49f
cpad_gate_dummy10   gate_dummy10   vss  4.00f
cpad_in10           in10           vss  0.58f
cpad_ind10          ind10          vss  0.57f
cpad_mid10          mid10          vss  1.11f
cpad_mid_dummy10    mid_dummy10    vss  1.13f
cpad_in11           in11           vss  2.16f
cpad_ind11          ind11          vss  1.82f
cpad_mid11          mid11          vss  3.44f
cpad_mid_dummy11    mid_dummy11    vss  3.65f
cpad_in12           in12           vss  4.62f
cpad_ind12          ind12          vss  4.50f
cpad_in15           in15           vss  1.81f
cpad_ind15          ind15          vss  1.79f
cpad_mid15          mid15          vss  2.70f
cpad_mid_dummy15    mid_dummy15    vss  2.89f
cpad_in16           in16           vss  3.68f
cpad_ind16          ind16          vss  3.75f

.ends drac_core
