* ============================================================================
* decoder_rtl.inc   Segment decoder RTL in d_cosim with bridges
* ============================================================================

* ----------------------------------------------------------------------------
* Decoder
* ----------------------------------------------------------------------------

.subckt seg_decoder_rtl clk_code rst_n code0 code1 code2 code3 code4 code5 code6
+ bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7 bit8 bit9 bit10 bit11 bit12 bit13 bit14
+ bit15 bit16 bit17 bit18 bit19 vdd vss
+ params: delay=210p

* delay stands for the typical clock-to-Q of sg13g2_dfrbp_1 (0.18 ns) plus the
* intrinsic delay of sg13g2_buf_2 (0.06 ns), less the 25 ps that the bridge
* ramp adds. Pass delay=1p for the bare RTL.

* clock and reset thresholds
ainput [%vd(clk_code vss) %vd(rst_n vss)] [clock reset] decoder_input
.model decoder_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* Icarus takes each vector port most significant bit first. ngspice lowers
* the case of sim_args, so the path must have no capitals.
adecoder [clock reset code6 code5 code4 code3 code2 code1 code0]
+ [word19 word18 word17 word16 word15 word14 word13 word12 word11 word10
+  word9 word8 word7 word6 word5 word4 word3 word2 word1 word0] decoder_rtl
.model decoder_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/seg_decoder.vvp"] delay={delay}

* output cells
aoutput [word0 word1 word2 word3 word4 word5 word6 word7 word8 word9
+ word10 word11 word12 word13 word14 word15 word16 word17 word18 word19]
+ [%vd(drive0 vss) %vd(drive1 vss) %vd(drive2 vss) %vd(drive3 vss) %vd(drive4 vss)
+  %vd(drive5 vss) %vd(drive6 vss) %vd(drive7 vss) %vd(drive8 vss) %vd(drive9 vss)
+  %vd(drive10 vss) %vd(drive11 vss) %vd(drive12 vss) %vd(drive13 vss) %vd(drive14 vss)
+  %vd(drive15 vss) %vd(drive16 vss) %vd(drive17 vss) %vd(drive18 vss) %vd(drive19 vss)]
+ decoder_output
.model decoder_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=50p t_fall=50p

* The resistors stand for the output resistance of sg13g2_buf_2. Its typical
* Liberty delay rises 1.531 ns/pF (rise) and 1.343 ns/pF (fall) from 1 to
* 46.8 fF. The mean of 1.437 ns/pF over ln 2 gives 2.07 kohm, and the bridge
* with this resistor reproduces 1.44 ns/pF over the same loads.
rbit0   drive0   bit0   2.07k
rbit1   drive1   bit1   2.07k
rbit2   drive2   bit2   2.07k
rbit3   drive3   bit3   2.07k
rbit4   drive4   bit4   2.07k
rbit5   drive5   bit5   2.07k
rbit6   drive6   bit6   2.07k
rbit7   drive7   bit7   2.07k
rbit8   drive8   bit8   2.07k
rbit9   drive9   bit9   2.07k
rbit10  drive10  bit10  2.07k
rbit11  drive11  bit11  2.07k
rbit12  drive12  bit12  2.07k
rbit13  drive13  bit13  2.07k
rbit14  drive14  bit14  2.07k
rbit15  drive15  bit15  2.07k
rbit16  drive16  bit16  2.07k
rbit17  drive17  bit17  2.07k
rbit18  drive18  bit18  2.07k
rbit19  drive19  bit19  2.07k
.ends
