* ============================================================================
* boxtone.spice   Whole DRAC below the decoder
* ============================================================================

* The latches in drv_pre open only while both clk_latch, the buffered rf_clk,
* and clk_code are low, half a code period after the decoder launches. At
* slow and slow_cold a new bit reaches the clock gates after rf_clk rises.
* The NAND clock inputs take rf_clk itself, so that its load does not follow
* clk_code. The segment scales s0 to s3 on the .subckt line were frozen at
* tt by make linearize, which writes the same line into drac_core. The core
* takes its own, because its extracted netlist has no parameters.

.subckt boxtone rf_clk clk_code bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7 bit8 bit9 bit10 bit11 bit12 bit13 bit14 bit15 bit16 bit17 bit18 bit19 vdd_pa vdd vbias rf_out vss
+ s0=0.6827 s1=0.6877 s2=0.7924 s3=1.8372

* drv_pre ratios to the lv width of one switch unit
.param wu_lv   = 15.75u
.param nand_n  = 0.05
.param nand_p  = 0.05
.param pre_n   = 0.04
.param pre_p   = 0.1
* A switch unit's driver is f copies of one finger, with f set so that every
* segment's finger is about 0.3 of a unit. With one finger a unit, the small
* segments' narrow fingers carry relatively more fixed junction perimeter
* and their pulses ran late.
.param finger  = 0.33
.param f0      = {max(1, floor(s0/finger + 0.5))}
.param f1      = {max(1, floor(s1/finger + 0.5))}
.param f2      = {max(1, floor(s2/finger + 0.5))}
.param f3      = {max(1, floor(s3/finger + 0.5))}

* ----------------------------------------------------------------------------
* Drawn core
* ----------------------------------------------------------------------------

xcore in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 in16 in17 in18 in19
+ ind0 ind1 ind2 ind3 ind4 ind5 ind6 ind7 ind8 ind9 ind10 ind11 ind12 ind13 ind14 ind15 ind16 ind17 ind18 ind19
+ vcas drain vdd vrail vss drac_core

* ----------------------------------------------------------------------------
* Latch clock
* ----------------------------------------------------------------------------

xclk  rf_clk  clk_latch  vdd  vss  clk_buf

* ----------------------------------------------------------------------------
* Latch and clock gates, segment 0
* ----------------------------------------------------------------------------

xp0   rf_clk  clk_latch  clk_code  bit0   in0   ind0   vdd  vss  drv_pre
+ wnand={nand_n*s0*wu_lv/f0}  wpnand={nand_p*s0*wu_lv/f0}  wn={pre_n*s0*wu_lv/f0}  wp={pre_p*s0*wu_lv/f0}
+ copies={1*f0}
xp1   rf_clk  clk_latch  clk_code  bit1   in1   ind1   vdd  vss  drv_pre
+ wnand={nand_n*s0*wu_lv/f0}  wpnand={nand_p*s0*wu_lv/f0}  wn={pre_n*s0*wu_lv/f0}  wp={pre_p*s0*wu_lv/f0}
+ copies={2*f0}
xp2   rf_clk  clk_latch  clk_code  bit2   in2   ind2   vdd  vss  drv_pre
+ wnand={nand_n*s0*wu_lv/f0}  wpnand={nand_p*s0*wu_lv/f0}  wn={pre_n*s0*wu_lv/f0}  wp={pre_p*s0*wu_lv/f0}
+ copies={4*f0}
xp3   rf_clk  clk_latch  clk_code  bit3   in3   ind3   vdd  vss  drv_pre
+ wnand={nand_n*s0*wu_lv/f0}  wpnand={nand_p*s0*wu_lv/f0}  wn={pre_n*s0*wu_lv/f0}  wp={pre_p*s0*wu_lv/f0}
+ copies={8*f0}
xp4   rf_clk  clk_latch  clk_code  bit4   in4   ind4   vdd  vss  drv_pre
+ wnand={nand_n*s0*wu_lv/f0}  wpnand={nand_p*s0*wu_lv/f0}  wn={pre_n*s0*wu_lv/f0}  wp={pre_p*s0*wu_lv/f0}
+ copies={16*f0}

* ----------------------------------------------------------------------------
* Latch and clock gates, segment 1
* ----------------------------------------------------------------------------

xp5   rf_clk  clk_latch  clk_code  bit5   in5   ind5   vdd  vss  drv_pre
+ wnand={nand_n*s1*wu_lv/f1}  wpnand={nand_p*s1*wu_lv/f1}  wn={pre_n*s1*wu_lv/f1}  wp={pre_p*s1*wu_lv/f1}
+ copies={1*f1}
xp6   rf_clk  clk_latch  clk_code  bit6   in6   ind6   vdd  vss  drv_pre
+ wnand={nand_n*s1*wu_lv/f1}  wpnand={nand_p*s1*wu_lv/f1}  wn={pre_n*s1*wu_lv/f1}  wp={pre_p*s1*wu_lv/f1}
+ copies={2*f1}
xp7   rf_clk  clk_latch  clk_code  bit7   in7   ind7   vdd  vss  drv_pre
+ wnand={nand_n*s1*wu_lv/f1}  wpnand={nand_p*s1*wu_lv/f1}  wn={pre_n*s1*wu_lv/f1}  wp={pre_p*s1*wu_lv/f1}
+ copies={4*f1}
xp8   rf_clk  clk_latch  clk_code  bit8   in8   ind8   vdd  vss  drv_pre
+ wnand={nand_n*s1*wu_lv/f1}  wpnand={nand_p*s1*wu_lv/f1}  wn={pre_n*s1*wu_lv/f1}  wp={pre_p*s1*wu_lv/f1}
+ copies={8*f1}
xp9   rf_clk  clk_latch  clk_code  bit9   in9   ind9   vdd  vss  drv_pre
+ wnand={nand_n*s1*wu_lv/f1}  wpnand={nand_p*s1*wu_lv/f1}  wn={pre_n*s1*wu_lv/f1}  wp={pre_p*s1*wu_lv/f1}
+ copies={16*f1}

* ----------------------------------------------------------------------------
* Latch and clock gates, segment 2
* ----------------------------------------------------------------------------

xp10  rf_clk  clk_latch  clk_code  bit10  in10  ind10  vdd  vss  drv_pre
+ wnand={nand_n*s2*wu_lv/f2}  wpnand={nand_p*s2*wu_lv/f2}  wn={pre_n*s2*wu_lv/f2}  wp={pre_p*s2*wu_lv/f2}
+ copies={1*f2}
xp11  rf_clk  clk_latch  clk_code  bit11  in11  ind11  vdd  vss  drv_pre
+ wnand={nand_n*s2*wu_lv/f2}  wpnand={nand_p*s2*wu_lv/f2}  wn={pre_n*s2*wu_lv/f2}  wp={pre_p*s2*wu_lv/f2}
+ copies={2*f2}
xp12  rf_clk  clk_latch  clk_code  bit12  in12  ind12  vdd  vss  drv_pre
+ wnand={nand_n*s2*wu_lv/f2}  wpnand={nand_p*s2*wu_lv/f2}  wn={pre_n*s2*wu_lv/f2}  wp={pre_p*s2*wu_lv/f2}
+ copies={4*f2}
xp13  rf_clk  clk_latch  clk_code  bit13  in13  ind13  vdd  vss  drv_pre
+ wnand={nand_n*s2*wu_lv/f2}  wpnand={nand_p*s2*wu_lv/f2}  wn={pre_n*s2*wu_lv/f2}  wp={pre_p*s2*wu_lv/f2}
+ copies={8*f2}
xp14  rf_clk  clk_latch  clk_code  bit14  in14  ind14  vdd  vss  drv_pre
+ wnand={nand_n*s2*wu_lv/f2}  wpnand={nand_p*s2*wu_lv/f2}  wn={pre_n*s2*wu_lv/f2}  wp={pre_p*s2*wu_lv/f2}
+ copies={16*f2}

* ----------------------------------------------------------------------------
* Latch and clock gates, segment 3
* ----------------------------------------------------------------------------

xp15  rf_clk  clk_latch  clk_code  bit15  in15  ind15  vdd  vss  drv_pre
+ wnand={nand_n*s3*wu_lv/f3}  wpnand={nand_p*s3*wu_lv/f3}  wn={pre_n*s3*wu_lv/f3}  wp={pre_p*s3*wu_lv/f3}
+ copies={1*f3}
xp16  rf_clk  clk_latch  clk_code  bit16  in16  ind16  vdd  vss  drv_pre
+ wnand={nand_n*s3*wu_lv/f3}  wpnand={nand_p*s3*wu_lv/f3}  wn={pre_n*s3*wu_lv/f3}  wp={pre_p*s3*wu_lv/f3}
+ copies={2*f3}
xp17  rf_clk  clk_latch  clk_code  bit17  in17  ind17  vdd  vss  drv_pre
+ wnand={nand_n*s3*wu_lv/f3}  wpnand={nand_p*s3*wu_lv/f3}  wn={pre_n*s3*wu_lv/f3}  wp={pre_p*s3*wu_lv/f3}
+ copies={4*f3}
xp18  rf_clk  clk_latch  clk_code  bit18  in18  ind18  vdd  vss  drv_pre
+ wnand={nand_n*s3*wu_lv/f3}  wpnand={nand_p*s3*wu_lv/f3}  wn={pre_n*s3*wu_lv/f3}  wp={pre_p*s3*wu_lv/f3}
+ copies={8*f3}
xp19  rf_clk  clk_latch  clk_code  bit19  in19  ind19  vdd  vss  drv_pre
+ wnand={nand_n*s3*wu_lv/f3}  wpnand={nand_p*s3*wu_lv/f3}  wn={pre_n*s3*wu_lv/f3}  wp={pre_p*s3*wu_lv/f3}
+ copies={16*f3}

* ----------------------------------------------------------------------------
* Bias, rail and output network
* ----------------------------------------------------------------------------

xbias   vbias   vcas   vss     cas_bias
xrail   vbias   vdd    vcas  vrail  vss  drv_rail
xkeep   rf_clk  vdd    vrail  vss   rail_keep
xnet    vdd_pa  drain_net  rf_out  vss  classe_net

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

* rf_clk, clk_latch and clk_code trees, 1 mm of Metal3 each
cw_clk      rf_clk     vss        150f
cw_latch    clk_latch  vss        150f
cw_code     clk_code   vss        150f

* drain strap from core to the off-core network, 200 um of Metal5, with its
* capacitance split about its inductance
cw_drain    drain      vss        15f
lstrap      drain      strap_mid  0.15n
rstrap      strap_mid  drain_net  0.05
cw_network  drain_net  vss        15f

.ends boxtone
