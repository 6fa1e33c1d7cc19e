* ============================================================================
* sw_array.spice   Cascode switch array, four segments of five bits
* ============================================================================

* Binary weights are finger counts at one finger width per segment. The
* segment scales s0..s3 set the finger width and come from the AM-AM
* linearization at tt. A switch above about 8 scaled units is built from equal
* devices in parallel, each its own mismatch draw, because the kit's hv model
* puts a fixed gate resistance in every instance: a wider instance bootstraps
* its gate at turn-off and lifts its middle node over the lv rating.

.subckt sw_array g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19 vcas drain vss
+ s0=1 s1=1 s2=1 s3=1

* unit of 124 in all, lv as two fingers
.param wu_lv = 15.75u
.param wu_hv = 18.3u

* ----------------------------------------------------------------------------
* Segment 0
* ----------------------------------------------------------------------------

xb0   g0   vcas  drain  vss  cascode_sw  wlv={1*s0*wu_lv}  nglv=2   whv={1*s0*wu_hv}  nghv=1
xb1   g1   vcas  drain  vss  cascode_sw  wlv={2*s0*wu_lv}  nglv=4   whv={2*s0*wu_hv}  nghv=2
xb2   g2   vcas  drain  vss  cascode_sw  wlv={4*s0*wu_lv}  nglv=8   whv={4*s0*wu_hv}  nghv=4
xb3   g3   vcas  drain  vss  cascode_sw  wlv={8*s0*wu_lv}  nglv=16  whv={8*s0*wu_hv}  nghv=8
xb4   g4   vcas  drain  vss  cascode_sw  wlv={16*s0*wu_lv}  nglv=32  whv={16*s0*wu_hv}  nghv=16

* ----------------------------------------------------------------------------
* Segment 1
* ----------------------------------------------------------------------------

xb5   g5   vcas  drain  vss  cascode_sw  wlv={1*s1*wu_lv}  nglv=2   whv={1*s1*wu_hv}  nghv=1
xb6   g6   vcas  drain  vss  cascode_sw  wlv={2*s1*wu_lv}  nglv=4   whv={2*s1*wu_hv}  nghv=2
xb7   g7   vcas  drain  vss  cascode_sw  wlv={4*s1*wu_lv}  nglv=8   whv={4*s1*wu_hv}  nghv=4
xb8   g8   vcas  drain  vss  cascode_sw  wlv={8*s1*wu_lv}  nglv=16  whv={8*s1*wu_hv}  nghv=8
xb9   g9   vcas  drain  vss  cascode_sw  wlv={16*s1*wu_lv}  nglv=32  whv={16*s1*wu_hv}  nghv=16

* ----------------------------------------------------------------------------
* Segment 2
* ----------------------------------------------------------------------------

xb10  g10  vcas  drain  vss  cascode_sw  wlv={1*s2*wu_lv}  nglv=2   whv={1*s2*wu_hv}  nghv=1
xb11  g11  vcas  drain  vss  cascode_sw  wlv={2*s2*wu_lv}  nglv=4   whv={2*s2*wu_hv}  nghv=2
xb12  g12  vcas  drain  vss  cascode_sw  wlv={4*s2*wu_lv}  nglv=8   whv={4*s2*wu_hv}  nghv=4
xb13  g13  vcas  drain  vss  cascode_sw  wlv={8*s2*wu_lv}  nglv=16  whv={8*s2*wu_hv}  nghv=8
xb14  g14  vcas  drain  vss  cascode_sw  wlv={8*s2*wu_lv}  nglv=16  whv={8*s2*wu_hv}  nghv=8
xb14b g14  vcas  drain  vss  cascode_sw  wlv={8*s2*wu_lv}  nglv=16  whv={8*s2*wu_hv}  nghv=8

* ----------------------------------------------------------------------------
* Segment 3
* ----------------------------------------------------------------------------

xb15  g15  vcas  drain  vss  cascode_sw  wlv={1*s3*wu_lv}  nglv=2   whv={1*s3*wu_hv}  nghv=1
xb16  g16  vcas  drain  vss  cascode_sw  wlv={2*s3*wu_lv}  nglv=4   whv={2*s3*wu_hv}  nghv=2
xb17  g17  vcas  drain  vss  cascode_sw  wlv={4*s3*wu_lv}  nglv=8   whv={4*s3*wu_hv}  nghv=4
xb18  g18  vcas  drain  vss  cascode_sw  wlv={4*s3*wu_lv}  nglv=8   whv={4*s3*wu_hv}  nghv=4
xb18b g18  vcas  drain  vss  cascode_sw  wlv={4*s3*wu_lv}  nglv=8   whv={4*s3*wu_hv}  nghv=4
xb19  g19  vcas  drain  vss  cascode_sw  wlv={4*s3*wu_lv}  nglv=8   whv={4*s3*wu_hv}  nghv=4
xb19b g19  vcas  drain  vss  cascode_sw  wlv={4*s3*wu_lv}  nglv=8   whv={4*s3*wu_hv}  nghv=4
xb19c g19  vcas  drain  vss  cascode_sw  wlv={4*s3*wu_lv}  nglv=8   whv={4*s3*wu_hv}  nghv=4
xb19d g19  vcas  drain  vss  cascode_sw  wlv={4*s3*wu_lv}  nglv=8   whv={4*s3*wu_hv}  nghv=4

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

* drain bus estimate until drawn, 400 um of stacked Metal4/Metal5
cw_drain  drain  vss  60f
* vcas bus estimate, 400 um of Metal3
cw_vcas   vcas   vss  40f
.ends sw_array
