boxtone rail start-up bench
* ============================================================================
* rail_start.sp   Switch-gate rail from a supply ramp
* ============================================================================

* Every supply rises from zero together in 2 us. The switching load is the
* mean current of rail_preset.inc, present from the start as if rf_clk ran
* throughout. The rail's end value is compared with the loaded replica, whose
* value is the loop's settled operating point.

.include $ROOT/spice/sw_array.spice
.include $ROOT/spice/drac_core.spice

* ----------------------------------------------------------------------------
* Rail, bias and core
* ----------------------------------------------------------------------------

* named as in boxtone so that the preset lines apply unchanged
.subckt rail_core vbias vdd vdd_pa vss
xbias  vbias  vcas  vss  cas_bias
xrail  vbias  vdd   vcas  vrail  vss  drv_rail
xcore  vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+      vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+      vcas drain vdd vrail vss  drac_core
xnet   vdd_pa  drain  rf_out  vss  classe_net
rload  rf_out  vss  50
.ends rail_core

xdut        vbias  vdd  vdd_pa  0  rail_core
xreference  vbias  vcas_reference  0  cas_bias

.param vcas_lift = 0
.include $ROOT/benches/rail_preset.inc

* mean switching current from the first supply edge
bswitching  xdut.vrail  0  i = f_rf*c_switching()*v(xdut.vrail)

* ----------------------------------------------------------------------------
* Supply ramps
* ----------------------------------------------------------------------------

vdr  vdd     0  pwl(0 0 1u 0 3u {vdd})
vpa  vdd_pa  0  pwl(0 0 1u 0 3u {vdd})
vb   vbias   0  pwl(0 0 1u 0 3u {vbias})

.options method=gear reltol=1e-4
.save v(xdut.vrail) v(vrail_reference) v(xdut.xrail.gate) v(xdut.xrail.floor_gate) v(vdd)

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
set num_threads=1
tran 2n 40u 0 20n

meas tran rail_end avg v(xdut.vrail) from=39u to=40u
meas tran rail_target avg v(vrail_reference) from=39u to=40u
let rail_over_supply = v(xdut.vrail) - v(vdd)
meas tran rail_over_peak max rail_over_supply
let gate_over_drain = v(xdut.xrail.gate) - v(xdut.vrail)
meas tran gate_drain_peak max gate_over_drain
let floor_gate_over_drain = v(xdut.xrail.floor_gate) - v(xdut.vrail)
meas tran floor_gate_drain_peak max floor_gate_over_drain

* time to within 2 % of the settled value, from the start of the ramp
let rail_error = abs(v(xdut.vrail) - rail_target)/rail_target
meas tran settle_time when rail_error=0.02 fall=last

let error_pct = 100*abs(rail_end - rail_target)/rail_target
let settle_us = settle_time*1e6
let over_mv = 1e3*rail_over_peak
echo "vrail_end_v = $&rail_end"
echo "vrail_settled_v = $&rail_target"
echo "settle_time_us = $&settle_us"
echo "rail_over_vdd_mv = $&over_mv"
echo "gate_drain_max_v = $&gate_drain_peak"
echo "floor_gate_drain_max_v = $&floor_gate_drain_peak"
echo "rail_error_pct = $&error_pct"
.endc
.end
