boxtone rail burst bench
* ============================================================================
* burst.sp   Switch-gate rail when rf_clk starts
* ============================================================================

.include $ROOT/spice/sw_array.spice
.include $ROOT/spice/drac_core.spice

* ----------------------------------------------------------------------------
* Rail, bias, core and load
* ----------------------------------------------------------------------------

vpa  vdd_pa  0  {vdd}
vdr  vdd     0  {vdd}
vb   vbias   0  {vbias}

xbias  vbias  vcas  0  cas_bias
xrail  vbias  vdd   vcas  vrail  0  drv_rail
xcore  in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 in16 in17 in18 in19
+      ind0 ind1 ind2 ind3 ind4 ind5 ind6 ind7 ind8 ind9 ind10 ind11 ind12 ind13 ind14 ind15 ind16 ind17 ind18 ind19
+      vcas drain vdd vrail 0  drac_core
xnet   vdd_pa  drain  rf_out  0  classe_net
rload  rf_out  0  50

* keep-alive on the rail, its current read through a 0 V source
vkeep_sense  vrail      keep_rail  0
xkeep        keep_clk   vdd        keep_rail  0  rail_keep

* ----------------------------------------------------------------------------
* Full code from a stopped clock
* ----------------------------------------------------------------------------

* rf_clk 2.0 GHz, 37.5 % high, through 50 ohm to every switch pair's input.
* The dummy inputs rest low, so every pair drives its switch.
.param t_start = 1n
vclk  clk_source  0  pulse(0 {vdd} {t_start} 25p 25p 162.5p 500p)
rin0   clk_source  in0   50
rin1   clk_source  in1   50
rin2   clk_source  in2   50
rin3   clk_source  in3   50
rin4   clk_source  in4   50
rin5   clk_source  in5   50
rin6   clk_source  in6   50
rin7   clk_source  in7   50
rin8   clk_source  in8   50
rin9   clk_source  in9   50
rin10  clk_source  in10  50
rin11  clk_source  in11  50
rin12  clk_source  in12  50
rin13  clk_source  in13  50
rin14  clk_source  in14  50
rin15  clk_source  in15  50
rin16  clk_source  in16  50
rin17  clk_source  in17  50
rin18  clk_source  in18  50
rin19  clk_source  in19  50
rind0   0  ind0   50
rind1   0  ind1   50
rind2   0  ind2   50
rind3   0  ind3   50
rind4   0  ind4   50
rind5   0  ind5   50
rind6   0  ind6   50
rind7   0  ind7   50
rind8   0  ind8   50
rind9   0  ind9   50
rind10  0  ind10  50
rind11  0  ind11  50
rind12  0  ind12  50
rind13  0  ind13  50
rind14  0  ind14  50
rind15  0  ind15  50
rind16  0  ind16  50
rind17  0  ind17  50
rind18  0  ind18  50
rind19  0  ind19  50
rkeep_clk  clk_source  keep_clk  50

* ----------------------------------------------------------------------------
* Running value of the rail
* ----------------------------------------------------------------------------

* The held rail gives the switching stages' mean current, and an operating
* point under that mean load gives the rail's settled running value. The
* mean load acts in the operating point only, so the pass devices keep
* delivering it while the rail is held through 10 mohm, and the hold
* carries the difference. Both elements are idle in the burst run.
* Both operating points hold the keep-alive's idle node low, so the
* keep-alive is off as it is once the clock runs, and the pass devices carry
* the mean load alone. Plain op ignores .ic, so each is the first point of a
* short transient. The burst run starts with the keep-alive on.
.param f_rf        = 2e9
.param c_mean      = 6.5p
.param load_on     = 1
.param hold_on     = 0
.param vrail_hold  = 0.9
vload  load_gate  0  pwl(0 {load_on} 1p 0)
bmean  vrail  0  i = v(load_gate)*f_rf*c_mean*v(vrail)
vhold  rail_hold  0  {vrail_hold}
bhold  vrail  0  i = hold_on*(1 - v(load_gate))*100*(v(vrail) - v(rail_hold))
.csparam c_seed = {c_mean}
.param idle_on = 0
.ic v(xkeep.idle) = {idle_on*vdd}

.options method=gear reltol=1e-4
.save v(vrail) v(rail_hold) v(xkeep.idle) i(vkeep_sense)

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
set num_threads=1

* mean load on the held rail, clock from time 0
tran 1p 2p
meas tran rail_seed find v(vrail) at=0
set rail_seed = "$&rail_seed"
alterparam vrail_hold = $rail_seed
alterparam hold_on = 1
alterparam t_start = 0
reset
tran 1p 1n 0 5p
let hold_draw = 100*(v(vrail) - v(rail_hold))
meas tran hold_current avg hold_draw from=0.5n to=1n
let c_running = c_seed - hold_current/(2e9*$rail_seed)
if c_running < 1e-12 | c_running > 20e-12
  echo "burst: switching load not plausible"
  quit 1
end
set c_running = "$&c_running"

* settled running value under that mean load
alterparam c_mean = $c_running
alterparam hold_on = 0
reset
tran 1p 2p
meas tran rail_running find v(vrail) at=0
set rail_running = "$&rail_running"

* idle rail from its operating point, then rf_clk from 1 ns
alterparam load_on = 0
alterparam idle_on = 1
alterparam t_start = 1n
reset
tran 1p 40n 0 5p

* Every figure uses the mean over each RF cycle, because the per-cycle
* ripple alone is about 20 mV.
meas tran rail_idle avg v(vrail) from=0 to=1n
meas tran keep_idle avg i(vkeep_sense) from=0 to=1n
meas tran idle_peak max v(xkeep.idle) from=2n to=40n
let cycle = 0
let last_off = 0
let lowest = rail_idle
while cycle < 78
  let start = 1n + cycle*0.5n
  let stop = start + 0.5n
  meas tran cycle_mean avg v(vrail) from=$&start to=$&stop
  if cycle_mean < lowest
    let lowest = cycle_mean
  end
  if abs(cycle_mean - $rail_running) > 0.01
    let last_off = stop
  end
  let cycle = cycle + 1
end

let droop_mv = 1e3*($rail_running - lowest)
echo "vrail_idle_v = $&rail_idle"
echo "vrail_running_v = $rail_running"
echo "vrail_droop_mv = $&droop_mv"

* keep-alive against the switching load
let keep_idle_ma = 1e3*keep_idle
let c_keep_pf = 1e12*keep_idle/(2e9*rail_idle)
let c_running_pf = 1e12*$c_running
echo "keep_idle_ma = $&keep_idle_ma"
echo "keep_c_equivalent_pf = $&c_keep_pf"
echo "c_running_pf = $&c_running_pf"
echo "keep_idle_peak_v = $&idle_peak"

* the last 4 ns must lie within 10 mV, or the run is too short to judge
if last_off > 36n
  echo "burst: vrail not settled within the run"
  quit 1
end
let recovery_ns = 1e9*(last_off - 1n)
if last_off = 0
  let recovery_ns = 0
end
echo "vrail_recovery_ns = $&recovery_ns"
.endc
.end
