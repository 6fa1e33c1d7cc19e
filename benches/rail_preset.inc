* ============================================================================
* rail_preset.inc   Settled start of the rail and cascode bias
* ============================================================================

* Included by a whole-circuit bench after harness.inc, which gives the nodes
* vdd, vbias and vcas_reference and the instance xdut, and after the bench's
* own vcas_lift.

* ----------------------------------------------------------------------------
* Switching load per RF cycle
* ----------------------------------------------------------------------------

* The switch-gate stages take a charge C vrail from the rail every cycle, so
* their mean current is 2 GHz times c_switching times vrail. Each value is
* i_switching from rail_loop over f_rf and vrail, the mean of codes 0 and 127,
* which lie within 1 % of each other (2 % at slow, in dropout) because the
* dummy loads draw the switch gate's charge. The values must follow
* drac_core.
* At slow_cold, where only the floor loop regulates, rail_loop's 6.13 pF
* left the full bench's rail 10 to 11 mV high within its first 8 ns, and
* every 1 % less load lowered it by 0.7 mV. 5.25 pF starts the rail where it
* stays (0.9 mV from the reference rail), which puts the load under the real
* drivers about 15 % below the figure of rail_loop, whose gate drive is ideal.
.param f_rf             = 2e9
.param c_switching_slow = 6.09p
.param c_switching_cold = 5.25p
.param c_switching_tt   = 6.55p
.param c_switching_fast = 6.90p

* vdd selects the process and temper the slow corner
.func c_switching() {vdd < 1.14 ? (temper > 20 ? c_switching_slow : c_switching_cold) : (vdd < 1.26 ? c_switching_tt : c_switching_fast)}

* ----------------------------------------------------------------------------
* Reference rail
* ----------------------------------------------------------------------------

* A replica of drv_rail under the mean switching load gives the settled vrail
* at any corner, in dropout too, where an unloaded rail would sit 30 mV high.
xrail_reference  vbias  vdd  vcas_reference  vrail_reference  0  drv_rail
breference       vrail_reference  0  i = f_rf*c_switching()*v(vrail_reference)

* ----------------------------------------------------------------------------
* Preset of the rail under test
* ----------------------------------------------------------------------------

* The same mean load hangs on xdut.vrail for the operating point only, so the
* loop solves its pass gate and vrail under load before the first RF edge.
* The gate's error would otherwise move vrail by about 10 mV per mV within
* the bench, and no expression in vdd and vbias holds it to a millivolt.
vpreset  preset_on  0  pwl(0 1 1p 0)
bpreset  xdut.vrail  0  i = v(preset_on)*f_rf*c_switching()*v(xdut.vrail)

* ----------------------------------------------------------------------------
* Preset of the cascode bias
* ----------------------------------------------------------------------------

* The operating point solves the divider with its hv diode exactly, and a
* current for the operating point only lifts vcas by the bench's vcas_lift,
* the mean droop that its switching draws, through the divider's Thevenin
* resistance. A bench's own .ic on xdut.vcas overrides it.
.param r_bias_thevenin = {vdd < 1.14 ? 17.5k : (vdd < 1.26 ? 15.9k : 14.3k)}
blift  0  xdut.vcas  i = v(preset_on)*vcas_lift/r_bias_thevenin
