boxtone rail loop bench
* ============================================================================
* rail_loop.sp   Phase margins of the switch-gate rail loops
* ============================================================================

* The switching load is a resistor at the operating point. The switch-gate
* stages draw their charge once per RF cycle, so their mean current is
* proportional to vrail, which makes them a resistor to the loop. A copy of
* drac_core with class-E load, switching at 2 GHz from a held vrail, measures
* that current for each code first, and rswitching takes vrail over it.
*
* drv_rail has two loops on one rail, the replica loop and the floor loop,
* each with its own pass device, and the one asking for more current wins.
* Each is measured at its amplifier's input, which drives only gates: the
* replica input (xrail.sense_rep) and the divider tap of the floor amplifier
* (xrail.floor_sense). A current injected there sees the closed impedance, and
* with that loop's pass gate held at AC ground by 1 F it sees the dead
* impedance, so T = Zdead/Zclosed - 1 (Blackman's impedance formula). A series
* voltage injection at either input gives the same T to 0.01 dB. The
* figures without a loop name belong to the loop whose pass device carries
* most of the rail current.

.include $ROOT/spice/sw_array.spice
.include $ROOT/spice/drac_core.spice

* ----------------------------------------------------------------------------
* Rail under test with its real decoupling and driver load
* ----------------------------------------------------------------------------

vdr    vdd     0  {vdd}
vb     vbias   0  {vbias}
vdrain drain   0  {vdd}

xbias  vbias  vcas  0  cas_bias
xrail  vbias  vdd   vcas  vrail  0  drv_rail

xcore  in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 in16 in17 in18 in19
+      ind0 ind1 ind2 ind3 ind4 ind5 ind6 ind7 ind8 ind9 ind10 ind11 ind12 ind13 ind14 ind15 ind16 ind17 ind18 ind19
+      vcas drain vdd vrail 0  drac_core

* mean current of the switch-gate stages, set from the copy below
rswitching  vrail  0  100

* loop probes, one per amplifier input
iprobe_main   0  xrail.sense_rep    dc 0 ac 1
iprobe_floor  0  xrail.floor_sense  dc 0 ac 0
cdead_main    xrail.gate        0  1e-18
cdead_floor   xrail.floor_gate  0  1e-18
eprobe_main   probe_main   0  xrail.sense_rep    0  1
eprobe_floor  probe_floor  0  xrail.floor_sense  0  1

* ----------------------------------------------------------------------------
* Static code, each pair in its on phase
* ----------------------------------------------------------------------------

* in high for a bit that is 1, in_dummy high for a bit that is 0
vin0    level0    0  0
vin1    level1    0  0
vin2    level2    0  0
vin3    level3    0  0
vin4    level4    0  0
vin5    level5    0  0
vin6    level6    0  0
vin7    level7    0  0
vin8    level8    0  0
vin9    level9    0  0
vin10   level10   0  0
vin11   level11   0  0
vin12   level12   0  0
vin13   level13   0  0
vin14   level14   0  0
vin15   level15   0  0
vin16   level16   0  0
vin17   level17   0  0
vin18   level18   0  0
vin19   level19   0  0
vind0   dlevel0   0  {vdd}
vind1   dlevel1   0  {vdd}
vind2   dlevel2   0  {vdd}
vind3   dlevel3   0  {vdd}
vind4   dlevel4   0  {vdd}
vind5   dlevel5   0  {vdd}
vind6   dlevel6   0  {vdd}
vind7   dlevel7   0  {vdd}
vind8   dlevel8   0  {vdd}
vind9   dlevel9   0  {vdd}
vind10  dlevel10  0  {vdd}
vind11  dlevel11  0  {vdd}
vind12  dlevel12  0  {vdd}
vind13  dlevel13  0  {vdd}
vind14  dlevel14  0  {vdd}
vind15  dlevel15  0  {vdd}
vind16  dlevel16  0  {vdd}
vind17  dlevel17  0  {vdd}
vind18  dlevel18  0  {vdd}
vind19  dlevel19  0  {vdd}
rin0    level0    in0    50
rin1    level1    in1    50
rin2    level2    in2    50
rin3    level3    in3    50
rin4    level4    in4    50
rin5    level5    in5    50
rin6    level6    in6    50
rin7    level7    in7    50
rin8    level8    in8    50
rin9    level9    in9    50
rin10   level10   in10   50
rin11   level11   in11   50
rin12   level12   in12   50
rin13   level13   in13   50
rin14   level14   in14   50
rin15   level15   in15   50
rin16   level16   in16   50
rin17   level17   in17   50
rin18   level18   in18   50
rin19   level19   in19   50
rind0   dlevel0   ind0   50
rind1   dlevel1   ind1   50
rind2   dlevel2   ind2   50
rind3   dlevel3   ind3   50
rind4   dlevel4   ind4   50
rind5   dlevel5   ind5   50
rind6   dlevel6   ind6   50
rind7   dlevel7   ind7   50
rind8   dlevel8   ind8   50
rind9   dlevel9   ind9   50
rind10  dlevel10  ind10  50
rind11  dlevel11  ind11  50
rind12  dlevel12  ind12  50
rind13  dlevel13  ind13  50
rind14  dlevel14  ind14  50
rind15  dlevel15  ind15  50
rind16  dlevel16  ind16  50
rind17  dlevel17  ind17  50
rind18  dlevel18  ind18  50
rind19  dlevel19  ind19  50

* ----------------------------------------------------------------------------
* Switching copy for the mean load current
* ----------------------------------------------------------------------------

vhold  vrail_copy  0  {0.8*vdd}
vpa    vdd_pa      0  {vdd}

xbias_copy  vbias  vcas_copy  0  cas_bias
xcopy  pin0 pin1 pin2 pin3 pin4 pin5 pin6 pin7 pin8 pin9 pin10 pin11 pin12 pin13 pin14 pin15 pin16 pin17 pin18 pin19
+      pind0 pind1 pind2 pind3 pind4 pind5 pind6 pind7 pind8 pind9 pind10 pind11 pind12 pind13 pind14 pind15 pind16 pind17 pind18 pind19
+      vcas_copy drain_copy vdd vrail_copy 0  drac_core
xnet   vdd_pa  drain_copy  rf_copy  0  classe_net
rload  rf_copy  0  50

* rf_clk pulse, 37.5 % high, gated per bit by the code
vclk    clk_source  0  pulse(0 {vdd} 0 25p 25p 162.5p 500p)
bgate0   pgate0   0  v = v(clk_source)*v(level0)/{vdd}
bgate1   pgate1   0  v = v(clk_source)*v(level1)/{vdd}
bgate2   pgate2   0  v = v(clk_source)*v(level2)/{vdd}
bgate3   pgate3   0  v = v(clk_source)*v(level3)/{vdd}
bgate4   pgate4   0  v = v(clk_source)*v(level4)/{vdd}
bgate5   pgate5   0  v = v(clk_source)*v(level5)/{vdd}
bgate6   pgate6   0  v = v(clk_source)*v(level6)/{vdd}
bgate7   pgate7   0  v = v(clk_source)*v(level7)/{vdd}
bgate8   pgate8   0  v = v(clk_source)*v(level8)/{vdd}
bgate9   pgate9   0  v = v(clk_source)*v(level9)/{vdd}
bgate10  pgate10  0  v = v(clk_source)*v(level10)/{vdd}
bgate11  pgate11  0  v = v(clk_source)*v(level11)/{vdd}
bgate12  pgate12  0  v = v(clk_source)*v(level12)/{vdd}
bgate13  pgate13  0  v = v(clk_source)*v(level13)/{vdd}
bgate14  pgate14  0  v = v(clk_source)*v(level14)/{vdd}
bgate15  pgate15  0  v = v(clk_source)*v(level15)/{vdd}
bgate16  pgate16  0  v = v(clk_source)*v(level16)/{vdd}
bgate17  pgate17  0  v = v(clk_source)*v(level17)/{vdd}
bgate18  pgate18  0  v = v(clk_source)*v(level18)/{vdd}
bgate19  pgate19  0  v = v(clk_source)*v(level19)/{vdd}
bdummy0   pdummy0   0  v = v(clk_source)*v(dlevel0)/{vdd}
bdummy1   pdummy1   0  v = v(clk_source)*v(dlevel1)/{vdd}
bdummy2   pdummy2   0  v = v(clk_source)*v(dlevel2)/{vdd}
bdummy3   pdummy3   0  v = v(clk_source)*v(dlevel3)/{vdd}
bdummy4   pdummy4   0  v = v(clk_source)*v(dlevel4)/{vdd}
bdummy5   pdummy5   0  v = v(clk_source)*v(dlevel5)/{vdd}
bdummy6   pdummy6   0  v = v(clk_source)*v(dlevel6)/{vdd}
bdummy7   pdummy7   0  v = v(clk_source)*v(dlevel7)/{vdd}
bdummy8   pdummy8   0  v = v(clk_source)*v(dlevel8)/{vdd}
bdummy9   pdummy9   0  v = v(clk_source)*v(dlevel9)/{vdd}
bdummy10  pdummy10  0  v = v(clk_source)*v(dlevel10)/{vdd}
bdummy11  pdummy11  0  v = v(clk_source)*v(dlevel11)/{vdd}
bdummy12  pdummy12  0  v = v(clk_source)*v(dlevel12)/{vdd}
bdummy13  pdummy13  0  v = v(clk_source)*v(dlevel13)/{vdd}
bdummy14  pdummy14  0  v = v(clk_source)*v(dlevel14)/{vdd}
bdummy15  pdummy15  0  v = v(clk_source)*v(dlevel15)/{vdd}
bdummy16  pdummy16  0  v = v(clk_source)*v(dlevel16)/{vdd}
bdummy17  pdummy17  0  v = v(clk_source)*v(dlevel17)/{vdd}
bdummy18  pdummy18  0  v = v(clk_source)*v(dlevel18)/{vdd}
bdummy19  pdummy19  0  v = v(clk_source)*v(dlevel19)/{vdd}
rpin0   pgate0   pin0   50
rpin1   pgate1   pin1   50
rpin2   pgate2   pin2   50
rpin3   pgate3   pin3   50
rpin4   pgate4   pin4   50
rpin5   pgate5   pin5   50
rpin6   pgate6   pin6   50
rpin7   pgate7   pin7   50
rpin8   pgate8   pin8   50
rpin9   pgate9   pin9   50
rpin10  pgate10  pin10  50
rpin11  pgate11  pin11  50
rpin12  pgate12  pin12  50
rpin13  pgate13  pin13  50
rpin14  pgate14  pin14  50
rpin15  pgate15  pin15  50
rpin16  pgate16  pin16  50
rpin17  pgate17  pin17  50
rpin18  pgate18  pin18  50
rpin19  pgate19  pin19  50
rpind0   pdummy0   pind0   50
rpind1   pdummy1   pind1   50
rpind2   pdummy2   pind2   50
rpind3   pdummy3   pind3   50
rpind4   pdummy4   pind4   50
rpind5   pdummy5   pind5   50
rpind6   pdummy6   pind6   50
rpind7   pdummy7   pind7   50
rpind8   pdummy8   pind8   50
rpind9   pdummy9   pind9   50
rpind10  pdummy10  pind10  50
rpind11  pdummy11  pind11  50
rpind12  pdummy12  pind12  50
rpind13  pdummy13  pind13  50
rpind14  pdummy14  pind14  50
rpind15  pdummy15  pind15  50
rpind16  pdummy16  pind16  50
rpind17  pdummy17  pind17  50
rpind18  pdummy18  pind18  50
rpind19  pdummy19  pind19  50

.csparam vdd_value = {vdd}
.options method=gear reltol=1e-4
.save v(vrail) v(probe_main) v(probe_floor) i(vhold)

* ----------------------------------------------------------------------------
* Codes 0, 16 and 127
* ----------------------------------------------------------------------------

.control
set num_threads=1

* bit words, bit 0 first
let code0   = vector(20)*0
let code16  = vector(20)*0
let code127 = vector(20)*0 + 1
let code16[4] = 1

let worst = 360
foreach code code0 code16 code127
  let bits = $code
  let bit = 0
  while bit < 20
    let high = bits[bit]*vdd_value
    let low  = vdd_value - high
    alter vin$&bit dc = $&high
    alter vind$&bit dc = $&low
    let bit = bit + 1
  end

  * operating point with the last load, then the copy at that vrail
  alter cdead_main = 1e-18
  alter cdead_floor = 1e-18
  op
  let rail = v(vrail)
  set rail = "$&rail"
  alter vhold dc = $rail
  tran 1p 4n 0 5p
  meas tran load_current avg i(vhold) from=3n to=4n
  let i_ma = -load_current*1e3
  let r_value = -$rail/load_current
  set i_ma = "$&i_ma"
  alter rswitching = $&r_value

  * share of the rail current in the floor pass device
  op
  let rail = v(vrail)
  set rail = "$&rail"
  let pass_main = @n.xrail.xmpass.nsg13_lv_pmos[ids]
  let pass_floor = @n.xrail.xmpass_floor.nsg13_lv_pmos[ids]
  let floor_share = 100*pass_floor/(pass_main + pass_floor)
  set floor_share = "$&floor_share"

  * closed and dead impedance at each amplifier input
  foreach amplifier main floor
    alter iprobe_main acmag = 0
    alter iprobe_floor acmag = 0
    alter iprobe_{$amplifier} acmag = 1
    ac dec 20 10 1g
    let closed = v(probe_{$amplifier})
    set closed_plot = $curplot
    alter cdead_{$amplifier} = 1
    ac dec 20 10 1g
    let dead = v(probe_{$amplifier})
    alter cdead_{$amplifier} = 1e-18
    let loop = dead/{$closed_plot}.closed - 1
    let loop_db = db(loop)
    let loop_deg = 180/pi*cph(loop)
    let dc_gain = loop_db[0]
    if dc_gain > 0
      meas ac crossover when loop_db=0
      meas ac phase_at find loop_deg at=crossover
      let margin = 180 + phase_at
      let crossover_khz = crossover/1e3
    else
      * in dropout, or with its pass device off, a loop stays under unity
      let margin = 180
      let crossover_khz = 0
    end
    set gain_{$amplifier} = "$&dc_gain"
    set crossover_{$amplifier} = "$&crossover_khz"
    set margin_{$amplifier} = "$&margin"
    echo "loop_gain_{$amplifier}_{$code}_db = $&dc_gain"
    echo "crossover_{$amplifier}_{$code}_khz = $&crossover_khz"
    echo "phase_margin_{$amplifier}_{$code}_deg = $&margin"
  end

  * figures of the active loop
  set active_gain = "$gain_main"
  set active_crossover = "$crossover_main"
  set active_margin = "$margin_main"
  if $floor_share > 50
    set active_gain = "$gain_floor"
    set active_crossover = "$crossover_floor"
    set active_margin = "$margin_floor"
  end
  echo "i_switching_{$code}_ma = $i_ma"
  echo "vrail_{$code}_v = $rail"
  echo "floor_share_{$code}_pct = $floor_share"
  echo "loop_gain_{$code}_db = $active_gain"
  echo "crossover_{$code}_khz = $active_crossover"
  echo "phase_margin_{$code}_deg = $active_margin"

  setplot const
  if $active_margin < worst
    let worst = $active_margin
  end
end

echo "phase_margin_deg = $&worst"
.endc
.end
