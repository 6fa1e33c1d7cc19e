boxtone conductance ratio bench
* ============================================================================
* rho.sp   Static-code fundamental and conductance ratio
* ============================================================================

* Each pattern is held static from reset, no decoder, and its fundamental is
* taken over the last three RF cycles. rho solves A(x) = x(1 + rho)/(1 + rho x)
* at the half pattern, bit 4 of every segment alone. That pattern has x = 16/31
* at any segment scaling, which no decoded code has.

.include $ROOT/spice/sw_array.spice
.include $ROOT/spice/drac_core.spice
.include $ROOT/spice/boxtone.spice

xdut  rf_clk clk_code
+     b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19
+     vdd_pa vdd vbias rf_out 0  boxtone

* ----------------------------------------------------------------------------
* Supplies, clocks and load
* ----------------------------------------------------------------------------

vpa    vdd_pa       0         {vdd}
vdr    vdd          0         {vdd}
vb     vbias        0         {vbias}

vclk   clk_source   0         pulse(0 {vdd} 0 25p 25p 162.5p 500p)
rclk   clk_source   rf_clk    50
vcode  code_source  0         pulse(0 {vdd} 587.5p 25p 25p 1975p 4n)
rcode  code_source  clk_code  50

rload  rf_out  0  50

* unloaded replica of the bias, which the rail's reference copy needs
xreference  vbias  vcas_reference  0  cas_bias

* the operating point lifts vcas by the droop that switching draws
.param vcas_lift = {0.003*vbias}

.include $ROOT/benches/rail_preset.inc

* ----------------------------------------------------------------------------
* Static bits
* ----------------------------------------------------------------------------

* 2.07 kohm stands for the decoder's output buffer, as in the other benches
vbit0   drive0   0  0
vbit1   drive1   0  0
vbit2   drive2   0  0
vbit3   drive3   0  0
vbit4   drive4   0  0
vbit5   drive5   0  0
vbit6   drive6   0  0
vbit7   drive7   0  0
vbit8   drive8   0  0
vbit9   drive9   0  0
vbit10  drive10  0  0
vbit11  drive11  0  0
vbit12  drive12  0  0
vbit13  drive13  0  0
vbit14  drive14  0  0
vbit15  drive15  0  0
vbit16  drive16  0  0
vbit17  drive17  0  0
vbit18  drive18  0  0
vbit19  drive19  0  0
rbit0   drive0   b0   2.07k
rbit1   drive1   b1   2.07k
rbit2   drive2   b2   2.07k
rbit3   drive3   b3   2.07k
rbit4   drive4   b4   2.07k
rbit5   drive5   b5   2.07k
rbit6   drive6   b6   2.07k
rbit7   drive7   b7   2.07k
rbit8   drive8   b8   2.07k
rbit9   drive9   b9   2.07k
rbit10  drive10  b10  2.07k
rbit11  drive11  b11  2.07k
rbit12  drive12  b12  2.07k
rbit13  drive13  b13  2.07k
rbit14  drive14  b14  2.07k
rbit15  drive15  b15  2.07k
rbit16  drive16  b16  2.07k
rbit17  drive17  b17  2.07k
rbit18  drive18  b18  2.07k
rbit19  drive19  b19  2.07k

.csparam vdd_value = {vdd}
.options method=gear reltol=1e-4
.save v(rf_out) v(xdut.vrail) v(vrail_reference) v(xdut.vcas)

* ----------------------------------------------------------------------------
* Patterns
* ----------------------------------------------------------------------------

.control
set num_threads=1

* bit words, bit 0 first; codes 32, 64, 96 and 127, then the half pattern
let code32  = vector(20)*0
let code64  = vector(20)*0
let code96  = vector(20)*0
let code127 = vector(20)*0 + 1
let half    = vector(20)*0
let code32[0]  = 1
let code32[1]  = 1
let code32[2]  = 1
let code32[3]  = 1
let code32[4]  = 1
let code64  = code32
let code64[5]  = 1
let code64[6]  = 1
let code64[7]  = 1
let code64[8]  = 1
let code64[9]  = 1
let code96  = code64
let code96[10] = 1
let code96[11] = 1
let code96[12] = 1
let code96[13] = 1
let code96[14] = 1
let half[4]  = 1
let half[9]  = 1
let half[14] = 1
let half[19] = 1

let amplitudes = vector(5)*0
let index = 0
foreach pattern code32 code64 code96 code127 half
  let bits = $pattern
  let bit = 0
  while bit < 20
    let level = bits[bit]*vdd_value
    alter vbit$&bit dc = $&level
    let bit = bit + 1
  end

  tran 1p 5.5n 0 5p

  * fundamental over three whole RF cycles
  let phase = 2*pi*2e9*time
  let in_phase   = v(rf_out)*cos(phase)
  let quadrature = v(rf_out)*sin(phase)
  meas tran sum_i integ in_phase   from=4n to=5.5n
  meas tran sum_q integ quadrature from=4n to=5.5n
  meas tran vrail_mean avg v(xdut.vrail) from=4n to=5.5n
  let amplitude = 2/1.5n*sqrt(sum_i^2 + sum_q^2)
  let amplitude_mv = 1e3*amplitude
  echo "amp_{$pattern}_mv = $&amplitude_mv"
  echo "vrail_{$pattern}_v = $&vrail_mean"

  * the results live in the constant plot, which every run can reach
  set result = "$&amplitude"
  setplot const
  let amplitudes[index] = $result
  let index = index + 1
end

let x = 16/31
let ratio = amplitudes[4]/amplitudes[3]
let rho = (ratio - x)/(x*(1 - ratio))
let pout_dbm = 10*log10(amplitudes[3]^2/100/1e-3)
echo "pout_dbm = $&pout_dbm"
echo "rho = $&rho"
.endc
.end
