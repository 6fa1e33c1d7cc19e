* ============================================================================
* harness.inc   Sources, decoder and load shared by the DRAC benches
* ============================================================================

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------

.include $ROOT/spice/sw_array.spice
.include $ROOT/spice/drac_core.spice
.include $ROOT/spice/boxtone.spice
.include $ROOT/benches/decoder_rtl.inc

xdut  rf_clk clk_code
+     b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19
+     vdd_pa vdd vbias rf_out 0  boxtone

* typical clock-to-Q and output buffer; a bench may set its own after this
.param decoder_delay = 210p

xdec  clk_code rst_n c0 c1 c2 c3 c4 c5 c6
+     b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19
+     vdd 0  seg_decoder_rtl  delay={decoder_delay}

* code schedule, one file a bench
acode  [c0 c1 c2 c3 c4 c5 c6]  codes

* unloaded replica of the bias, the target for the mean of vcas, on its own
* copy of vbias from rail_preset.inc
xreference  vbias_reference  vcas_reference  0  cas_bias

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vpa  vdd_pa  0  {vdd}
vdr  vdd     0  {vdd}
vb   vbias   0  {vbias}

* ----------------------------------------------------------------------------
* Clocks and reset
* ----------------------------------------------------------------------------

* rf_clk 2.0 GHz, 37.5 % high at the 50 % points, through 50 ohm
vclk   clk_source   0         pulse(0 {vdd} 0 25p 25p 162.5p 500p)
rclk   clk_source   rf_clk    50

* clk_code rises 100 ps ahead of an rf_clk falling edge, first at 0.6 ns
vcode  code_source  0         pulse(0 {vdd} 587.5p 25p 25p 1975p 4n)
rcode  code_source  clk_code  50

* rst_n falls after time 0, because the co-simulated decoder resets on a
* falling edge and one held low from time 0 leaves its registers unknown
vrst   rst_source   0         pwl(0 {vdd} 100p {vdd} 125p 0 300p 0 325p {vdd})
rrst   rst_source   rst_n     50

* ----------------------------------------------------------------------------
* Load
* ----------------------------------------------------------------------------

rload  rf_out  0  50

* ----------------------------------------------------------------------------
* Settled driver rail
* ----------------------------------------------------------------------------

.include $ROOT/benches/rail_preset.inc

* xtrtol keeps trtol at 7, because ngspice cuts it to 1 for the whole circuit
* once an XSPICE part is present. Trapezoidal holds the drain-source peaks at
* trtol 7, where gear order 2 loses up to 5 mV of them at slow_cold.
.options method=trap reltol=1e-3 klu xtrtol=7
