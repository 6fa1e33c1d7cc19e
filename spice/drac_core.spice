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
+ s0=0.6688 s1=0.7095 s2=0.9355 s3=1.6862

* ratios to the lv width of one switch unit
.param wu_lv   = 15.75u
.param first_n = 0.09
.param first_p = 0.22
.param last_n  = 0.1
.param last_p  = 0.5
.param wire    = 0.1f/1u
* A switch unit's driver is f copies of one finger, with f set so that every
* segment's finger is about 0.3 of a unit. With one finger a unit, the small
* segments' narrow fingers carry relatively more fixed junction perimeter
* and their pulses ran late.
.param finger  = 0.3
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

xd0   in0   ind0   g0   vdd  vrail  vss  drv_final
+ wn1={first_n*s0*wu_lv/f0}  wp1={first_p*s0*wu_lv/f0}  wn2={last_n*s0*wu_lv/f0}  wp2={last_p*s0*wu_lv/f0}
+ copies={1*f0}  wsw={1*s0*wu_lv}  nglv=2
xd1   in1   ind1   g1   vdd  vrail  vss  drv_final
+ wn1={first_n*s0*wu_lv/f0}  wp1={first_p*s0*wu_lv/f0}  wn2={last_n*s0*wu_lv/f0}  wp2={last_p*s0*wu_lv/f0}
+ copies={2*f0}  wsw={2*s0*wu_lv}  nglv=4
xd2   in2   ind2   g2   vdd  vrail  vss  drv_final
+ wn1={first_n*s0*wu_lv/f0}  wp1={first_p*s0*wu_lv/f0}  wn2={last_n*s0*wu_lv/f0}  wp2={last_p*s0*wu_lv/f0}
+ copies={4*f0}  wsw={4*s0*wu_lv}  nglv=8
xd3   in3   ind3   g3   vdd  vrail  vss  drv_final
+ wn1={first_n*s0*wu_lv/f0}  wp1={first_p*s0*wu_lv/f0}  wn2={last_n*s0*wu_lv/f0}  wp2={last_p*s0*wu_lv/f0}
+ copies={8*f0}  wsw={8*s0*wu_lv}  nglv=16
xd4   in4   ind4   g4   vdd  vrail  vss  drv_final
+ wn1={first_n*s0*wu_lv/f0}  wp1={first_p*s0*wu_lv/f0}  wn2={last_n*s0*wu_lv/f0}  wp2={last_p*s0*wu_lv/f0}
+ copies={16*f0}  wsw={16*s0*wu_lv}  nglv=32

* ----------------------------------------------------------------------------
* Final drivers, segment 1
* ----------------------------------------------------------------------------

xd5   in5   ind5   g5   vdd  vrail  vss  drv_final
+ wn1={first_n*s1*wu_lv/f1}  wp1={first_p*s1*wu_lv/f1}  wn2={last_n*s1*wu_lv/f1}  wp2={last_p*s1*wu_lv/f1}
+ copies={1*f1}  wsw={1*s1*wu_lv}  nglv=2
xd6   in6   ind6   g6   vdd  vrail  vss  drv_final
+ wn1={first_n*s1*wu_lv/f1}  wp1={first_p*s1*wu_lv/f1}  wn2={last_n*s1*wu_lv/f1}  wp2={last_p*s1*wu_lv/f1}
+ copies={2*f1}  wsw={2*s1*wu_lv}  nglv=4
xd7   in7   ind7   g7   vdd  vrail  vss  drv_final
+ wn1={first_n*s1*wu_lv/f1}  wp1={first_p*s1*wu_lv/f1}  wn2={last_n*s1*wu_lv/f1}  wp2={last_p*s1*wu_lv/f1}
+ copies={4*f1}  wsw={4*s1*wu_lv}  nglv=8
xd8   in8   ind8   g8   vdd  vrail  vss  drv_final
+ wn1={first_n*s1*wu_lv/f1}  wp1={first_p*s1*wu_lv/f1}  wn2={last_n*s1*wu_lv/f1}  wp2={last_p*s1*wu_lv/f1}
+ copies={8*f1}  wsw={8*s1*wu_lv}  nglv=16
xd9   in9   ind9   g9   vdd  vrail  vss  drv_final
+ wn1={first_n*s1*wu_lv/f1}  wp1={first_p*s1*wu_lv/f1}  wn2={last_n*s1*wu_lv/f1}  wp2={last_p*s1*wu_lv/f1}
+ copies={16*f1}  wsw={16*s1*wu_lv}  nglv=32

* ----------------------------------------------------------------------------
* Final drivers, segment 2
* ----------------------------------------------------------------------------

xd10  in10  ind10  g10  vdd  vrail  vss  drv_final
+ wn1={first_n*s2*wu_lv/f2}  wp1={first_p*s2*wu_lv/f2}  wn2={last_n*s2*wu_lv/f2}  wp2={last_p*s2*wu_lv/f2}
+ copies={1*f2}  wsw={1*s2*wu_lv}  nglv=2
xd11  in11  ind11  g11  vdd  vrail  vss  drv_final
+ wn1={first_n*s2*wu_lv/f2}  wp1={first_p*s2*wu_lv/f2}  wn2={last_n*s2*wu_lv/f2}  wp2={last_p*s2*wu_lv/f2}
+ copies={2*f2}  wsw={2*s2*wu_lv}  nglv=4
xd12  in12  ind12  g12  vdd  vrail  vss  drv_final
+ wn1={first_n*s2*wu_lv/f2}  wp1={first_p*s2*wu_lv/f2}  wn2={last_n*s2*wu_lv/f2}  wp2={last_p*s2*wu_lv/f2}
+ copies={4*f2}  wsw={4*s2*wu_lv}  nglv=8
xd13  in13  ind13  g13  vdd  vrail  vss  drv_final
+ wn1={first_n*s2*wu_lv/f2}  wp1={first_p*s2*wu_lv/f2}  wn2={last_n*s2*wu_lv/f2}  wp2={last_p*s2*wu_lv/f2}
+ copies={8*f2}  wsw={8*s2*wu_lv}  nglv=16
xd14  in14  ind14  g14  vdd  vrail  vss  drv_final
+ wn1={first_n*s2*wu_lv/f2}  wp1={first_p*s2*wu_lv/f2}  wn2={last_n*s2*wu_lv/f2}  wp2={last_p*s2*wu_lv/f2}
+ copies={16*f2}  wsw={16*s2*wu_lv}  nglv=32

* ----------------------------------------------------------------------------
* Final drivers, segment 3
* ----------------------------------------------------------------------------

xd15  in15  ind15  g15  vdd  vrail  vss  drv_final
+ wn1={first_n*s3*wu_lv/f3}  wp1={first_p*s3*wu_lv/f3}  wn2={last_n*s3*wu_lv/f3}  wp2={last_p*s3*wu_lv/f3}
+ copies={1*f3}  wsw={1*s3*wu_lv}  nglv=2
xd16  in16  ind16  g16  vdd  vrail  vss  drv_final
+ wn1={first_n*s3*wu_lv/f3}  wp1={first_p*s3*wu_lv/f3}  wn2={last_n*s3*wu_lv/f3}  wp2={last_p*s3*wu_lv/f3}
+ copies={2*f3}  wsw={2*s3*wu_lv}  nglv=4
xd17  in17  ind17  g17  vdd  vrail  vss  drv_final
+ wn1={first_n*s3*wu_lv/f3}  wp1={first_p*s3*wu_lv/f3}  wn2={last_n*s3*wu_lv/f3}  wp2={last_p*s3*wu_lv/f3}
+ copies={4*f3}  wsw={4*s3*wu_lv}  nglv=8
xd18  in18  ind18  g18  vdd  vrail  vss  drv_final
+ wn1={first_n*s3*wu_lv/f3}  wp1={first_p*s3*wu_lv/f3}  wn2={last_n*s3*wu_lv/f3}  wp2={last_p*s3*wu_lv/f3}
+ copies={8*f3}  wsw={8*s3*wu_lv}  nglv=16
xd19  in19  ind19  g19  vdd  vrail  vss  drv_final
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
* Wire loads
* ----------------------------------------------------------------------------

* gate wires until drawn, 0.1 fF per um of switch lv width
cw_g0   g0   vss  {wire*1*s0*wu_lv}
cw_g1   g1   vss  {wire*2*s0*wu_lv}
cw_g2   g2   vss  {wire*4*s0*wu_lv}
cw_g3   g3   vss  {wire*8*s0*wu_lv}
cw_g4   g4   vss  {wire*16*s0*wu_lv}
cw_g5   g5   vss  {wire*1*s1*wu_lv}
cw_g6   g6   vss  {wire*2*s1*wu_lv}
cw_g7   g7   vss  {wire*4*s1*wu_lv}
cw_g8   g8   vss  {wire*8*s1*wu_lv}
cw_g9   g9   vss  {wire*16*s1*wu_lv}
cw_g10  g10  vss  {wire*1*s2*wu_lv}
cw_g11  g11  vss  {wire*2*s2*wu_lv}
cw_g12  g12  vss  {wire*4*s2*wu_lv}
cw_g13  g13  vss  {wire*8*s2*wu_lv}
cw_g14  g14  vss  {wire*16*s2*wu_lv}
cw_g15  g15  vss  {wire*1*s3*wu_lv}
cw_g16  g16  vss  {wire*2*s3*wu_lv}
cw_g17  g17  vss  {wire*4*s3*wu_lv}
cw_g18  g18  vss  {wire*8*s3*wu_lv}
cw_g19  g19  vss  {wire*16*s3*wu_lv}
.ends drac_core
