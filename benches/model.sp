boxtone model training bench
* ============================================================================
* model.sp   Code table of the whole DRAC for the model
* ============================================================================

* A template: boxtone.model_bench fills the @...@ fields and writes one run.sp
* a process, because the rail preset's second process reads run.sp again.
* The bits come from sources in bits.inc, so codes follow in any order. A
* bit set at 0.8 ns, where the decoder would launch it, reaches the switches
* at the rf_clk edge at 3.0 ns, after clk_code falls and opens the latches.

.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/boxtone.spice

xdut  rf_clk clk_code
+     b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19
+     vdd_pa vdd vbias rf_out 0  boxtone

* ----------------------------------------------------------------------------
* Supplies, clocks and load
* ----------------------------------------------------------------------------

vpa    vdd_pa       0         {vdd}
vdr    vdd          0         {vdd}
vb     vbias        0         {vbias}

* rf_clk and clk_code as in harness.inc
vclk   clk_source   0         pulse(0 {vdd} 0 25p 25p 162.5p 500p)
rclk   clk_source   rf_clk    50
vcode  code_source  0         pulse(0 {vdd} 587.5p 25p 25p 1975p 4n)
rcode  code_source  clk_code  50

rload  rf_out  0  50

* ----------------------------------------------------------------------------
* Settled rail and bias
* ----------------------------------------------------------------------------

* unloaded replica of the bias, the target for the mean of vcas
xreference  vbias_reference  vcas_reference  0  cas_bias

* The switching droop of vcas grows with the code, from about 2 mV at code 8
* to 14 mV at code 127 at tt, and the 120 pF node drifts between them over
* the run. The operating point lifts vcas by about the middle of that range,
* so that the windows stay within 10 mV of the divider.
.param vcas_lift = {0.0025*vbias}

.include @ROOT@/benches/rail_preset.inc

* ----------------------------------------------------------------------------
* Bits
* ----------------------------------------------------------------------------

* PWL sources with 50 ps edges through 2.07 kohm, the decoder's output buffer
.include bits.inc

.options method=trap reltol=1e-3 klu
.save v(rf_out) v(xdut.vrail) v(vrail_reference) v(xdut.vcas) v(vcas_reference)

.control
set num_threads=1
tran 1p @STOP@ 0 10p
set wr_singlescale
set wr_vecnames
let out = v(rf_out)
let vrail = v(xdut.vrail)
let vrail_reference = v(vrail_reference)
let vcas = v(xdut.vcas)
let vcas_target = v(vcas_reference)
wrdata model.dat out vrail vrail_reference vcas vcas_target
.endc

.end
