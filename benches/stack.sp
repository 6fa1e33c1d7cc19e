boxtone switch stack characterization
* ============================================================================
* stack.sp   Switch stack characterization
* ============================================================================

* The whole array on, carrying the full-code current peak of the class-E
* probe (0.18 A at tt, ipeak below), gives the stack's on-resistance. The whole array off,
* with its drain ramped slowly to 4 V, gives the drain charge curve, which
* includes the hv channel and the middle nodes while the hv conducts.

.include $ROOT/spice/sw_array.spice

.param ipeak = 0.18

* ----------------------------------------------------------------------------
* Array on
* ----------------------------------------------------------------------------

xon   on on on on on on on on on on on on on on on on on on on on
+     vcas drain_on 0  sw_array
von   on        0  {vdd}
vcas  vcas      0  {0.65*vbias}
ion   0  drain_on  {ipeak}

* ----------------------------------------------------------------------------
* Array off, drain ramped
* ----------------------------------------------------------------------------

xoff  0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+     vcas drain_off 0  sw_array
vramp ramp  0  pwl(0 0 4n 4)
rramp ramp  drain_off  1

.options method=gear reltol=1e-4

.control
set num_threads=1
tran 2p 4n

* 1 V/ns ramp, so 1 mA is 1 pF
let ron    = v(drain_on)/0.18
let idrain = -i(vramp)
let qdrain = integ(idrain)
meas tran ron_at   find ron    at=2n
meas tran q_at     find qdrain at=3.5n
meas tran i_low    find idrain at=0.5n
meas tran i_high   find idrain at=3.5n
let q_pc    = q_at*1e12
let c_eff   = q_pc/3.5
let c_on    = i_low*1e3
let c_off   = i_high*1e3
echo "ron_ohm = $&ron_at"
echo "q_drain_pc = $&q_pc"
echo "c_eff_pf = $&c_eff"
echo "c_on_pf = $&c_on"
echo "c_off_pf = $&c_off"
.endc
.end
