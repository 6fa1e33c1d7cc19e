boxtone drawn core on-resistance
* ============================================================================
* core.sp   Drawn core on-resistance through its drivers
* ============================================================================

* Every bit is driven on through its own final driver, with the rail at vdd
* as at the slow corner's dropout, and the core sinks the full-code current
* peak of the stack bench (ipeak).

.include $ROOT/spice/sw_array.spice
.include $ROOT/spice/drac_core.spice

.param ipeak = 0.18

* ----------------------------------------------------------------------------
* Supplies and inputs
* ----------------------------------------------------------------------------

vdd    vdd    0  {vdd}
vrail  vrail  0  {vdd}
vcas   vcas   0  {0.65*vbias}
von    on_s   0  {vdd}
ron    on_s   on  50
voff   off_s  0  0
roff   off_s  off  50

xdut on on on on on on on on on on on on on on on on on on on on
+    off off off off off off off off off off off off off off off off off off off off
+    vcas drain vdd vrail 0  drac_core
idrain 0  drain  pwl(0 0 1n {ipeak})

.options method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
set num_threads=1
tran 5p 2n
meas tran vdrain find v(drain) at=2n
let ron_core = vdrain/0.18
echo "ron_ohm = $&ron_core"
.endc
.end
