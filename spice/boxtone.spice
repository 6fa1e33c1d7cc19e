* ============================================================================
* boxtone.spice   Whole DRAC below the decoder
* ============================================================================

* The latches in drv_pre open only while both rf_clk and clk_code are low, half
* a code period after the decoder launches, so a bit never changes near an
* rf_clk edge. The segment scales s0 to s3 on the .subckt line were frozen at
* tt by make linearize and are passed down to drac_core and sw_array.

.subckt boxtone rf_clk clk_code bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7 bit8 bit9 bit10 bit11 bit12 bit13 bit14 bit15 bit16 bit17 bit18 bit19 vdd_pa vdd vbias rf_out vss
+ s0=0.5404 s1=0.5967 s2=0.9027 s3=1.9603

* drv_pre ratios to the switch lv width W; above 168 um (16 unit fingers)
* the NAND grows with W too, so the whole chain is the 16-unit one scaled
.param wu_lv  = 10.5u
.param pre_n  = 0.019
.param pre_p  = 0.044
.param nand_n = 2u
.param w_one  = 168u

* ----------------------------------------------------------------------------
* Drawn core
* ----------------------------------------------------------------------------

xcore in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 in16 in17 in18 in19 vcas drain vdd vss drac_core
+ s0={s0} s1={s1} s2={s2} s3={s3}

* ----------------------------------------------------------------------------
* Latch and gate, segment 0
* ----------------------------------------------------------------------------

xp0   rf_clk  clk_code  bit0   in0   vdd  vss  drv_pre  wn={max(pre_n*1*s0*wu_lv, 0.3u)}  wp={max(pre_p*1*s0*wu_lv, 0.6u)}
+ wnand={max(nand_n, nand_n*1*s0*wu_lv/w_one)}
xp1   rf_clk  clk_code  bit1   in1   vdd  vss  drv_pre  wn={max(pre_n*2*s0*wu_lv, 0.3u)}  wp={max(pre_p*2*s0*wu_lv, 0.6u)}
+ wnand={max(nand_n, nand_n*2*s0*wu_lv/w_one)}
xp2   rf_clk  clk_code  bit2   in2   vdd  vss  drv_pre  wn={max(pre_n*4*s0*wu_lv, 0.3u)}  wp={max(pre_p*4*s0*wu_lv, 0.6u)}
+ wnand={max(nand_n, nand_n*4*s0*wu_lv/w_one)}
xp3   rf_clk  clk_code  bit3   in3   vdd  vss  drv_pre  wn={max(pre_n*8*s0*wu_lv, 0.3u)}  wp={max(pre_p*8*s0*wu_lv, 0.6u)}
+ wnand={max(nand_n, nand_n*8*s0*wu_lv/w_one)}
xp4   rf_clk  clk_code  bit4   in4   vdd  vss  drv_pre  wn={max(pre_n*16*s0*wu_lv, 0.3u)}  wp={max(pre_p*16*s0*wu_lv, 0.6u)}
+ wnand={max(nand_n, nand_n*16*s0*wu_lv/w_one)}

* ----------------------------------------------------------------------------
* Latch and gate, segment 1
* ----------------------------------------------------------------------------

xp5   rf_clk  clk_code  bit5   in5   vdd  vss  drv_pre  wn={max(pre_n*1*s1*wu_lv, 0.3u)}  wp={max(pre_p*1*s1*wu_lv, 0.6u)}
+ wnand={max(nand_n, nand_n*1*s1*wu_lv/w_one)}
xp6   rf_clk  clk_code  bit6   in6   vdd  vss  drv_pre  wn={max(pre_n*2*s1*wu_lv, 0.3u)}  wp={max(pre_p*2*s1*wu_lv, 0.6u)}
+ wnand={max(nand_n, nand_n*2*s1*wu_lv/w_one)}
xp7   rf_clk  clk_code  bit7   in7   vdd  vss  drv_pre  wn={max(pre_n*4*s1*wu_lv, 0.3u)}  wp={max(pre_p*4*s1*wu_lv, 0.6u)}
+ wnand={max(nand_n, nand_n*4*s1*wu_lv/w_one)}
xp8   rf_clk  clk_code  bit8   in8   vdd  vss  drv_pre  wn={max(pre_n*8*s1*wu_lv, 0.3u)}  wp={max(pre_p*8*s1*wu_lv, 0.6u)}
+ wnand={max(nand_n, nand_n*8*s1*wu_lv/w_one)}
xp9   rf_clk  clk_code  bit9   in9   vdd  vss  drv_pre  wn={max(pre_n*16*s1*wu_lv, 0.3u)}  wp={max(pre_p*16*s1*wu_lv, 0.6u)}
+ wnand={max(nand_n, nand_n*16*s1*wu_lv/w_one)}

* ----------------------------------------------------------------------------
* Latch and gate, segment 2
* ----------------------------------------------------------------------------

xp10  rf_clk  clk_code  bit10  in10  vdd  vss  drv_pre  wn={max(pre_n*1*s2*wu_lv, 0.3u)}  wp={max(pre_p*1*s2*wu_lv, 0.6u)}
+ wnand={max(nand_n, nand_n*1*s2*wu_lv/w_one)}
xp11  rf_clk  clk_code  bit11  in11  vdd  vss  drv_pre  wn={max(pre_n*2*s2*wu_lv, 0.3u)}  wp={max(pre_p*2*s2*wu_lv, 0.6u)}
+ wnand={max(nand_n, nand_n*2*s2*wu_lv/w_one)}
xp12  rf_clk  clk_code  bit12  in12  vdd  vss  drv_pre  wn={max(pre_n*4*s2*wu_lv, 0.3u)}  wp={max(pre_p*4*s2*wu_lv, 0.6u)}
+ wnand={max(nand_n, nand_n*4*s2*wu_lv/w_one)}
xp13  rf_clk  clk_code  bit13  in13  vdd  vss  drv_pre  wn={max(pre_n*8*s2*wu_lv, 0.3u)}  wp={max(pre_p*8*s2*wu_lv, 0.6u)}
+ wnand={max(nand_n, nand_n*8*s2*wu_lv/w_one)}
xp14  rf_clk  clk_code  bit14  in14  vdd  vss  drv_pre  wn={max(pre_n*16*s2*wu_lv, 0.3u)}  wp={max(pre_p*16*s2*wu_lv, 0.6u)}
+ wnand={max(nand_n, nand_n*16*s2*wu_lv/w_one)}

* ----------------------------------------------------------------------------
* Latch and gate, segment 3
* ----------------------------------------------------------------------------

xp15  rf_clk  clk_code  bit15  in15  vdd  vss  drv_pre  wn={max(pre_n*1*s3*wu_lv, 0.3u)}  wp={max(pre_p*1*s3*wu_lv, 0.6u)}
+ wnand={max(nand_n, nand_n*1*s3*wu_lv/w_one)}
xp16  rf_clk  clk_code  bit16  in16  vdd  vss  drv_pre  wn={max(pre_n*2*s3*wu_lv, 0.3u)}  wp={max(pre_p*2*s3*wu_lv, 0.6u)}
+ wnand={max(nand_n, nand_n*2*s3*wu_lv/w_one)}
xp17  rf_clk  clk_code  bit17  in17  vdd  vss  drv_pre  wn={max(pre_n*4*s3*wu_lv, 0.3u)}  wp={max(pre_p*4*s3*wu_lv, 0.6u)}
+ wnand={max(nand_n, nand_n*4*s3*wu_lv/w_one)}
xp18  rf_clk  clk_code  bit18  in18  vdd  vss  drv_pre  wn={max(pre_n*8*s3*wu_lv, 0.3u)}  wp={max(pre_p*8*s3*wu_lv, 0.6u)}
+ wnand={max(nand_n, nand_n*8*s3*wu_lv/w_one)}
xp19  rf_clk  clk_code  bit19  in19  vdd  vss  drv_pre  wn={max(pre_n*16*s3*wu_lv, 0.3u)}  wp={max(pre_p*16*s3*wu_lv, 0.6u)}
+ wnand={max(nand_n, nand_n*16*s3*wu_lv/w_one)}

* ----------------------------------------------------------------------------
* Bias and output network
* ----------------------------------------------------------------------------

xbias   vbias   vcas   vss     cas_bias
xnet    vdd_pa  drain  rf_out  vss  classe_net

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

* rf_clk and clk_code trees, 1 mm of Metal3 each
cw_clk    rf_clk    vss  150f
cw_code   clk_code  vss  150f
* drain strap from core to the off-core network, 200 um of Metal5
cw_drain  drain     vss  30f

.ends boxtone
