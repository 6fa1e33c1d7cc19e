* ============================================================================
* rail_preset.inc   Settled start of the rail and cascode bias
* ============================================================================

* Included by a whole-circuit bench after harness.inc, or after its own
* xdut, rf_clk source and vcas_lift. Its control block runs ahead of the
* bench's own.

* ----------------------------------------------------------------------------
* Reference supplies
* ----------------------------------------------------------------------------

* The references draw from their own sources, so that vpa, vdr and vb carry
* the circuit's current alone.
vdr_reference  vdd_reference    0  {vdd}
vb_reference   vbias_reference  0  {vbias}

* ----------------------------------------------------------------------------
* Switching load per RF cycle
* ----------------------------------------------------------------------------

* The switch-gate stages take a charge C vrail from the rail every cycle, so
* their mean current is 2 GHz times c_switching times vrail. The control
* block below measures c_switching on the circuit itself before the bench
* runs, and sets it as the voltage of vc_switching in pF. The value here
* only seeds that measurement.
.param f_rf = 2e9
vc_switching  c_switching  0  6.5

* The rail is held through 10 mohm only while the load is measured, and only
* after the operating point, which the stiff hold would leave ill-conditioned.
* rail_hold takes xdut.vrail's value in the operating point and keeps it.
* rsample only keeps the node defined before preset_on is solved.
bsample        0            rail_hold  i = v(preset_on)*1e-3*(v(xdut.vrail) - v(rail_hold))
csample        rail_hold    0          1
rsample        rail_hold    0          1g
vhold_enable   hold_enable  0          0
bhold_preset   xdut.vrail   0  i = v(hold_enable)*(1 - v(preset_on))*100*(v(xdut.vrail) - v(rail_hold))

* ----------------------------------------------------------------------------
* Reference rail
* ----------------------------------------------------------------------------

* A replica of drv_rail under the mean switching load gives the settled vrail
* at any corner, in dropout too, where an unloaded rail would sit 30 mV high.
xrail_reference  vbias_reference  vdd_reference  vcas_reference  vrail_reference  0  drv_rail
breference       vrail_reference  0  i = f_rf*1e-12*v(c_switching)*v(vrail_reference)

* ----------------------------------------------------------------------------
* Preset of the rail under test
* ----------------------------------------------------------------------------

* The same mean load hangs on xdut.vrail for the operating point only, so the
* loop solves its pass gate and vrail under load before the first RF edge.
* The gate's error would otherwise move vrail by about 10 mV per mV within
* the bench.
vpreset  preset_on  0  pwl(0 1 1p 0)
bpreset  xdut.vrail  0  i = v(preset_on)*f_rf*1e-12*v(c_switching)*v(xdut.vrail)

* rf_clk rests low in the operating point, where rail_keep would add its own
* load to this one. Its idle node starts low instead, as it is once the clock
* has run, so the loop solves for the switching load once. Plain op ignores
* the .ic, so no operating point here comes from op.
.ic v(xdut.xkeep.idle) = 0

* ----------------------------------------------------------------------------
* Preset of the cascode bias
* ----------------------------------------------------------------------------

* The operating point solves the divider with its hv diode exactly, and a
* current for the operating point only lifts vcas by the bench's vcas_lift,
* the mean droop that its switching draws, through the divider's Thevenin
* resistance. A bench's own .ic on xdut.vcas overrides it.
.param r_bias_thevenin = {vdd < 1.14 ? 17.5k : (vdd < 1.26 ? 15.9k : 14.3k)}
blift  0  xdut.vcas  i = v(preset_on)*vcas_lift/r_bias_thevenin

* ----------------------------------------------------------------------------
* Load measurement
* ----------------------------------------------------------------------------

* A second ngspice process runs the same deck up to this block: it solves
* vrail under the seed load, holds it there for 1 ns of the running
* circuit and takes the mean current of the last RF cycle. The pass devices
* keep delivering the seed load, because their gates sit on the slow
* amplifiers, so the hold carries only the difference. The dummy
* gates make the load the same at every code, and the charge scales with
* vrail, so one pass is enough.
* The measurement cannot run in this process, because the co-simulated
* decoder serves one analysis only, and a reset loses it.
.save v(rail_hold) v(c_switching) v(xdut.vrail)

.control
set num_threads=1
if $?preset_child
  alter vhold_enable dc = 1
  tran 1p 1n 0 5p
  meas tran rail_seed find v(rail_hold) at=0
  meas tran c_seed find v(c_switching) at=0
  let hold_draw = 100*(v(xdut.vrail) - v(rail_hold))
  meas tran hold_current avg hold_draw from=0.5n to=1n
  let c_measured = c_seed - 1e12*hold_current/(2e9*rail_seed)
  write preset.raw c_measured
  quit 0
end

shell rm -f preset.raw
shell ngspice -b -D preset_child=1 -o preset.log $inputdir/run.sp
let c_measured = vector(2)*0
load preset.raw
let c_load = c_measured[0]
if c_load < 1 | c_load > 20
  echo "preset: no plausible switching load, see preset.log"
  quit 1
end
echo "preset_c_switching_pf = $&c_load"
alter vc_switching dc = $&c_load
.endc
