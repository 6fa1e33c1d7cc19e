boxtone rail start-up bench
* ============================================================================
* rail_start.sp   Switch-gate rail from a supply ramp
* ============================================================================

* Every supply rises from zero together in 2 us. The switching load is a mean
* current at the typical corner's 6.55 pF per RF cycle, present from the start
* as if rf_clk ran throughout.

.include $ROOT/spice/sw_array.spice
.include $ROOT/spice/drac_core.spice

* ----------------------------------------------------------------------------
* Rail, bias and core
* ----------------------------------------------------------------------------

.subckt rail_core vbias vdd vdd_pa vss
xbias  vbias  vcas  vss  cas_bias
xrail  vbias  vdd   vcas  vrail  vss  drv_rail
xcore  vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+      vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+      vcas drain vdd vrail vss  drac_core
xnet   vdd_pa  drain  rf_out  vss  classe_net
rload  rf_out  vss  50
.ends rail_core

xdut  vbias  vdd  vdd_pa  0  rail_core

.param f_rf        = 2e9
.param c_switching = 6.55p
bswitching  xdut.vrail  0  i = f_rf*c_switching*v(xdut.vrail)

* ----------------------------------------------------------------------------
* Supply ramps
* ----------------------------------------------------------------------------

* the dc values give the operating point at the final supplies
vdr  vdd     0  dc {vdd}    pwl(0 0 1u 0 3u {vdd})
vpa  vdd_pa  0  dc {vdd}    pwl(0 0 1u 0 3u {vdd})
vb   vbias   0  dc {vbias}  pwl(0 0 1u 0 3u {vbias})

.options method=gear reltol=1e-4
.save v(xdut.vrail) v(vdd)
+     v(xdut.xrail.gate) v(xdut.xrail.sense_rep) v(xdut.xrail.sense_ref)
+     v(xdut.xrail.floor_gate) v(xdut.xrail.floor_sense) v(xdut.xrail.floor)

.csparam vdd_value = {vdd}

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
set num_threads=1

* operating point at the final supplies, solved on its own
op
let rail_op = v(xdut.vrail)
set rail_settled = "$&rail_op"

tran 2n 40u 0 20n

meas tran rail_end       avg v(xdut.vrail)             from=39u to=40u
meas tran gate_end       avg v(xdut.xrail.gate)        from=39u to=40u
meas tran rep_end        avg v(xdut.xrail.sense_rep)   from=39u to=40u
meas tran ref_end        avg v(xdut.xrail.sense_ref)   from=39u to=40u
meas tran floor_gate_end avg v(xdut.xrail.floor_gate)  from=39u to=40u
meas tran tap_end        avg v(xdut.xrail.floor_sense) from=39u to=40u
meas tran floor_end      avg v(xdut.xrail.floor)       from=39u to=40u

let rail_over_supply = v(xdut.vrail) - v(vdd)
meas tran rail_over_peak max rail_over_supply
let gate_over_drain = v(xdut.xrail.gate) - v(xdut.vrail)
meas tran gate_drain_peak max gate_over_drain
let floor_gate_over_drain = v(xdut.xrail.floor_gate) - v(xdut.vrail)
meas tran floor_gate_drain_peak max floor_gate_over_drain

let rail_error = abs(v(xdut.vrail) - $rail_settled)/$rail_settled
meas tran settle_time when rail_error=0.02 fall=last

* Each loop is judged by its own condition. A pass gate within 0.3 V of vdd
* is off, and one under 0.3 V with its amplifier asking for more current is
* in dropout; otherwise the amplifier inputs must agree, and their error as a
* share of the reference input counts against the rail.
let vdd_end = vdd_value
let main_error_mv  = 1e3*(rep_end - ref_end)
let floor_error_mv = 1e3*(floor_end - tap_end)
let main_error_pct  = 100*abs(rep_end - ref_end)/ref_end
let floor_error_pct = 100*abs(floor_end - tap_end)/floor_end

set main_state = regulating
if vdd_end - gate_end < 0.3
  set main_state = off
  let main_error_pct = 0
else
  if gate_end < 0.3 & rep_end > ref_end
    set main_state = dropout
    let main_error_pct = 0
  end
end

set floor_state = regulating
if vdd_end - floor_gate_end < 0.3
  set floor_state = off
  let floor_error_pct = 0
else
  if floor_gate_end < 0.3 & tap_end < floor_end
    set floor_state = dropout
    let floor_error_pct = 0
  end
end

let error_pct = 100*abs(rail_end - $rail_settled)/$rail_settled
if main_error_pct > error_pct
  let error_pct = main_error_pct
end
if floor_error_pct > error_pct
  let error_pct = floor_error_pct
end

let settle_us = settle_time*1e6
let over_mv = 1e3*rail_over_peak
let rail_settled_v = $rail_settled
echo "vrail_end_v = $&rail_end"
echo "vrail_settled_v = $&rail_settled_v"
echo "settle_time_us = $&settle_us"
echo "rail_over_vdd_mv = $&over_mv"
echo "gate_drain_max_v = $&gate_drain_peak"
echo "floor_gate_drain_max_v = $&floor_gate_drain_peak"
echo "main_input_error_mv = $&main_error_mv"
echo "floor_input_error_mv = $&floor_error_mv"
echo "main_loop_state: $main_state"
echo "floor_loop_state: $floor_state"
echo "rail_error_pct = $&error_pct"
.endc
.end
