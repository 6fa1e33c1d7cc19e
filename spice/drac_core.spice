* ============================================================================
* drac_core.spice   Drawn core, switch array and final drivers
* ============================================================================

* Each final driver is scaled to its switch lv width W. The last inverter is
* 0.2 W in both devices, because the switch gate's drain charge slows the
* falling edge. The stage before it tapers by about 3.5, not 4, which kept
* the full gate swing at the slow corner.

.subckt drac_core in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 in16 in17 in18 in19 vcas drain vdd vss
+ s0=1 s1=1 s2=1 s3=1

* driver ratios to the switch lv width
.param wu_lv   = 10.5u
.param last_n  = 0.2
.param last_p  = 0.2
.param first_n = 0.056
.param first_p = 0.1

* ----------------------------------------------------------------------------
* Switch array
* ----------------------------------------------------------------------------

xarray g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 vcas drain vss sw_array
+ s0={s0} s1={s1} s2={s2} s3={s3}

* ----------------------------------------------------------------------------
* Final drivers, segment 0
* ----------------------------------------------------------------------------

xd0   in0   g0   vdd  vss  drv_final
+ wn2={last_n*1*s0*wu_lv}  wp2={last_p*1*s0*wu_lv}  ng2=1
+ wn1={max(first_n*1*s0*wu_lv, 1u)}  wp1={max(first_p*1*s0*wu_lv, 1.6u)}  ng1=1
xd1   in1   g1   vdd  vss  drv_final
+ wn2={last_n*2*s0*wu_lv}  wp2={last_p*2*s0*wu_lv}  ng2=2
+ wn1={max(first_n*2*s0*wu_lv, 1u)}  wp1={max(first_p*2*s0*wu_lv, 1.6u)}  ng1=1
xd2   in2   g2   vdd  vss  drv_final
+ wn2={last_n*4*s0*wu_lv}  wp2={last_p*4*s0*wu_lv}  ng2=3
+ wn1={max(first_n*4*s0*wu_lv, 1u)}  wp1={max(first_p*4*s0*wu_lv, 1.6u)}  ng1=1
xd3   in3   g3   vdd  vss  drv_final
+ wn2={last_n*8*s0*wu_lv}  wp2={last_p*8*s0*wu_lv}  ng2=6
+ wn1={max(first_n*8*s0*wu_lv, 1u)}  wp1={max(first_p*8*s0*wu_lv, 1.6u)}  ng1=2
xd4   in4   g4   vdd  vss  drv_final
+ wn2={last_n*16*s0*wu_lv}  wp2={last_p*16*s0*wu_lv}  ng2=12
+ wn1={max(first_n*16*s0*wu_lv, 1u)}  wp1={max(first_p*16*s0*wu_lv, 1.6u)}  ng1=4

* ----------------------------------------------------------------------------
* Final drivers, segment 1
* ----------------------------------------------------------------------------

xd5   in5   g5   vdd  vss  drv_final
+ wn2={last_n*1*s1*wu_lv}  wp2={last_p*1*s1*wu_lv}  ng2=1
+ wn1={max(first_n*1*s1*wu_lv, 1u)}  wp1={max(first_p*1*s1*wu_lv, 1.6u)}  ng1=1
xd6   in6   g6   vdd  vss  drv_final
+ wn2={last_n*2*s1*wu_lv}  wp2={last_p*2*s1*wu_lv}  ng2=2
+ wn1={max(first_n*2*s1*wu_lv, 1u)}  wp1={max(first_p*2*s1*wu_lv, 1.6u)}  ng1=1
xd7   in7   g7   vdd  vss  drv_final
+ wn2={last_n*4*s1*wu_lv}  wp2={last_p*4*s1*wu_lv}  ng2=3
+ wn1={max(first_n*4*s1*wu_lv, 1u)}  wp1={max(first_p*4*s1*wu_lv, 1.6u)}  ng1=1
xd8   in8   g8   vdd  vss  drv_final
+ wn2={last_n*8*s1*wu_lv}  wp2={last_p*8*s1*wu_lv}  ng2=6
+ wn1={max(first_n*8*s1*wu_lv, 1u)}  wp1={max(first_p*8*s1*wu_lv, 1.6u)}  ng1=2
xd9   in9   g9   vdd  vss  drv_final
+ wn2={last_n*16*s1*wu_lv}  wp2={last_p*16*s1*wu_lv}  ng2=12
+ wn1={max(first_n*16*s1*wu_lv, 1u)}  wp1={max(first_p*16*s1*wu_lv, 1.6u)}  ng1=4

* ----------------------------------------------------------------------------
* Final drivers, segment 2
* ----------------------------------------------------------------------------

xd10  in10  g10  vdd  vss  drv_final
+ wn2={last_n*1*s2*wu_lv}  wp2={last_p*1*s2*wu_lv}  ng2=1
+ wn1={max(first_n*1*s2*wu_lv, 1u)}  wp1={max(first_p*1*s2*wu_lv, 1.6u)}  ng1=1
xd11  in11  g11  vdd  vss  drv_final
+ wn2={last_n*2*s2*wu_lv}  wp2={last_p*2*s2*wu_lv}  ng2=2
+ wn1={max(first_n*2*s2*wu_lv, 1u)}  wp1={max(first_p*2*s2*wu_lv, 1.6u)}  ng1=1
xd12  in12  g12  vdd  vss  drv_final
+ wn2={last_n*4*s2*wu_lv}  wp2={last_p*4*s2*wu_lv}  ng2=3
+ wn1={max(first_n*4*s2*wu_lv, 1u)}  wp1={max(first_p*4*s2*wu_lv, 1.6u)}  ng1=1
xd13  in13  g13  vdd  vss  drv_final
+ wn2={last_n*8*s2*wu_lv}  wp2={last_p*8*s2*wu_lv}  ng2=6
+ wn1={max(first_n*8*s2*wu_lv, 1u)}  wp1={max(first_p*8*s2*wu_lv, 1.6u)}  ng1=2
xd14  in14  g14  vdd  vss  drv_final
+ wn2={last_n*16*s2*wu_lv}  wp2={last_p*16*s2*wu_lv}  ng2=12
+ wn1={max(first_n*16*s2*wu_lv, 1u)}  wp1={max(first_p*16*s2*wu_lv, 1.6u)}  ng1=4

* ----------------------------------------------------------------------------
* Final drivers, segment 3
* ----------------------------------------------------------------------------

xd15  in15  g15  vdd  vss  drv_final
+ wn2={last_n*1*s3*wu_lv}  wp2={last_p*1*s3*wu_lv}  ng2=1
+ wn1={max(first_n*1*s3*wu_lv, 1u)}  wp1={max(first_p*1*s3*wu_lv, 1.6u)}  ng1=1
xd16  in16  g16  vdd  vss  drv_final
+ wn2={last_n*2*s3*wu_lv}  wp2={last_p*2*s3*wu_lv}  ng2=2
+ wn1={max(first_n*2*s3*wu_lv, 1u)}  wp1={max(first_p*2*s3*wu_lv, 1.6u)}  ng1=1
xd17  in17  g17  vdd  vss  drv_final
+ wn2={last_n*4*s3*wu_lv}  wp2={last_p*4*s3*wu_lv}  ng2=3
+ wn1={max(first_n*4*s3*wu_lv, 1u)}  wp1={max(first_p*4*s3*wu_lv, 1.6u)}  ng1=1
xd18  in18  g18  vdd  vss  drv_final
+ wn2={last_n*8*s3*wu_lv}  wp2={last_p*8*s3*wu_lv}  ng2=6
+ wn1={max(first_n*8*s3*wu_lv, 1u)}  wp1={max(first_p*8*s3*wu_lv, 1.6u)}  ng1=2
xd19  in19  g19  vdd  vss  drv_final
+ wn2={last_n*16*s3*wu_lv}  wp2={last_p*16*s3*wu_lv}  ng2=12
+ wn1={max(first_n*16*s3*wu_lv, 1u)}  wp1={max(first_p*16*s3*wu_lv, 1.6u)}  ng1=4

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

* gate wires, 60 um of Metal2 per bit until drawn
cw_g0   g0   vss  8f
cw_g1   g1   vss  8f
cw_g2   g2   vss  8f
cw_g3   g3   vss  8f
cw_g4   g4   vss  8f
cw_g5   g5   vss  8f
cw_g6   g6   vss  8f
cw_g7   g7   vss  8f
cw_g8   g8   vss  8f
cw_g9   g9   vss  8f
cw_g10  g10  vss  8f
cw_g11  g11  vss  8f
cw_g12  g12  vss  8f
cw_g13  g13  vss  8f
cw_g14  g14  vss  8f
cw_g15  g15  vss  8f
cw_g16  g16  vss  8f
cw_g17  g17  vss  8f
cw_g18  g18  vss  8f
cw_g19  g19  vss  8f

.ends drac_core
