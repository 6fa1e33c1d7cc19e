Boxtone datasheet
=================

1 Description
-------------

Boxtone is a polar digital-to-RF-amplitude converter on IHP SG13G2. A 7-bit
amplitude code sets the envelope of a 2.0 GHz class-E output into 50 ohms.
The code gates the phase-modulated RF clock into 20 cascoded switches that
share one class-E network, so the output amplitude follows the number of
switch units that conduct.

The switch array has four thermometer segments of five binary-weighted
switches. Each switch is one sg13_lv_nmos (L 0.13 um) under one
sg13_hv_nmos (L 0.45 um), with binary weights set by finger count.
Piecewise AM-AM linearization scales the finger width of each segment so
that the INL at the segment endpoints balances each segment's bow at the
typical corner. The scaling is frozen there, and no trim is applied.

The switch-gate stage runs from a rail regulated on the die (drv_rail),
which holds the on-resistance of a replica switch and has a floor that
follows the switch-gate PMOS threshold. The replica's cascode gate takes a
reference that does not follow VBIAS, and the floor rises with VBIAS, so the
output holds over the whole bias range. rail_keep loads the rail while
rf_clk is stopped, and clk_buf drives the clock controls of the code
latches, so the load on rf_clk does not follow the code clock. The segment
decoder (seg_decoder) registers the code at 250 MHz and limits each move to
one segment.

The block diagram below shows the signal path. The switches, their final
drivers and part of the rail and bias decoupling form drac_core, the drawn
core. The inductors of the class-E network stay off the core.

::

   code[6:0] --> seg_decoder --> bit[19:0] --> 20 x drv_pre --> drac_core --> drain --+-- L_dc -- VDD_PA
   clk_code       (250 MHz,       (20 lines)    (latch, NAND)    (20 x drv_final,       +-- C_s
   rst_n          ramp limit)                    ^      ^         20 x cascode_sw)       +-- L_s, C_0 --+-- rf_out
                                                 |      |           ^        ^                          +-- L_m
   rf_clk (2.0 GHz) -----------------------------+      |           |        |
        |                                               |           |        |
        +--> clk_buf (latch clock) ---------------------+           |        |
        +--> rail_keep (idle load) ------------------------> vrail -+        |
   VDD, VBIAS --> drv_rail (replica loop, floor loop) -----> vrail           |
   VBIAS --> cas_bias (rppd divider, hv diode) ----------------------------> vcas

2 Differences from the two-die design
-------------------------------------

The power RF-DAC thesis builds the DRAC from an LDMOS switch die driven by a
40 nm CMOS driver die, with a push-pull pair of line-ups. Boxtone puts the
function on one die, which changes four things.

* Cascoded sg13_lv/sg13_hv switches replace the LDMOS. The hv device holds
  the drain swing and the lv device switches at the driver's 1.2 V.
* The driver shares the die, so no inter-die ESD structure loads the switch
  gates, and each driver is sized for its own switch alone.
* The push-pull pair becomes a single line-up into one class-E network,
  which needs no balun.
* The switch-gate rail is regulated on the die. With no separate driver die
  and supply, the rail that sets the switches' on-resistance is held by
  drv_rail against a replica switch, so the output holds across corners
  without trim.

3 Pins
------

The pins of the ``boxtone`` level are listed below. The decoder sits in
front of it and drives ``bit0`` to ``bit19``.

=============  =========  ==========================================================================================
Pin            Direction  Function
=============  =========  ==========================================================================================
rf_clk         input      RF clock, 2.0 GHz, 37.5 % high, 0 to VDD, rests low when stopped, 0.69 to 0.73 pF
clk_code       input      code clock, 250 MHz, rf_clk divided by 8
bit0..bit19    input      switch word from the decoder, 5 bits per segment
vdd_pa         supply     drain supply, 1.08 to 1.32 V
vdd            supply     driver and decoder supply, tied to vdd_pa
vbias          supply     cascode bias rail, 3.0 to 3.6 V
rf_out         output     RF output into 50 ohms
vss            supply     ground
=============  =========  ==========================================================================================

The figures of this datasheet were taken with rf_clk driven through 50 ohms
with 25 ps edges, except the rail's phase margin and start-up (section 11),
whose benches do not drive rf_clk.

VDD must be tied to VDD_PA. With VDD above VDD_PA the rail is set lower and
the full-code output falls under 12 dBm at the low end of the drain supply.

The decoder's ports are listed below.

=============  =========  ==========================================================================================
Port           Direction  Function
=============  =========  ==========================================================================================
clk_code       input      code clock, 250 MHz, rising edge
rst_n          input      asynchronous reset, active low, clears every register
code[6:0]      input      amplitude code, registered on clk_code
bits[19:0]     output     switch word, registered, to bit0..bit19
=============  =========  ==========================================================================================

4 Supplies and power-up
-----------------------

VDD_PA, VDD and VBIAS may come up in any order. With VBIAS at 3.6 V and VDD
at 0, no device of drv_rail or cas_bias sees more than 2.56 V of
drain-source voltage (fast process), because an hv cascode on vcas guards
the rail's current sink. This holds at the operating point. A fast VBIAS
ramp puts more than 3.0 V across XMcascode_sink of drv_rail for a moment,
and no ramp time has yet been shown to avoid it, so VBIAS must not be
switched on abruptly. From all supplies at zero, both rail loops start
without help and the rail settles within 2 % of its operating point at every
corner (rail_start bench). The reset of the decoder must be asserted until
VDD is up, and rf_clk must rest low until it starts.

5 Operation
-----------

Code k = 32 s + b turns on every segment below s and the binary value b in
segment s. A full segment is 31 units, so codes 31 and 32, 63 and 64, and 95
and 96 give the same switch word. These three missing codes give a DNL of
-1 LSB at each and are inherent to four segments of five bits.

The decoder registers the code on the rising edge of clk_code and moves the
decoded code by at most 32 codes per clk_code period, so a step from 0 to
127 takes four periods. This keeps the first drain peak of a step from code
0 within the devices' rating. An envelope of 5 MHz with 8.0 dB PAPR needs
fewer than 10 codes per period, so the limit does not act in normal use. A
code presented 0.4 ns before a clk_code edge reaches the switches 6.75 ns
later. Reset clears every bit.

Each switch has a latch that takes its bit only while both clk_latch, rf_clk
delayed on the die by clk_buf, and clk_code are low. clk_code must change
while rf_clk is high, and every decoder output must settle between 1 ps and
1.8 ns after clk_code rises. At tt and fast a new bit reaches the NAND
before rf_clk rises. At slow and slow_cold clk_latch lags rf_clk by 115 to
143 ps, the latch stays open after rf_clk rises and a new bit reaches the
NAND 45 to 77 ps into the rf_clk high phase. At every step that clears some
bits and sets others, the bits turning off then stop on time and a bit
turning on starts one RF cycle later, so for that cycle only the bits
common to both words conduct (4 such cycles in the sweep at each slow
corner, an open row). The full bench steps the code from reset with the
decoder's outputs at 1 ps and the sweep with them at 1.8 ns, and neither
shows a runt pulse narrower than half the on-time or a step that misses its
change at the end of a hold, at any corner. The rf_clk input capacitance
(0.69 pF with rf_clk high and 0.73 pF low at tt, wire included) does not
change with clk_code, because only the NAND clock inputs and the clock
buffer hang on it.

6 Electrical characteristics
----------------------------

The table below gives the results of the CI run of 2026-12-22 on commit
c6f6d01 (``.ci/run`` in a fresh clone) at each corner. The Source column
says where each figure comes from: E for drac_core from its capacitance-
only extraction with the other blocks from their schematics, M for the
model fitted to the model bench's runs at the same corner, L for the
decoder's RTL in Icarus, F for the decoder's routed netlist from the stock
flow. Output power, efficiency, supply power, pulse and sideband figures
are taken over one whole clk_code period at full code, and every INL code
is measured at the same phase of its period.

====================================================  =====  =====  =========  =====  ========  ======
Parameter                                             tt     slow   slow_cold  fast   Limit     Source
====================================================  =====  =====  =========  =====  ========  ======
Output power, code 127 (dBm)                          13.11  12.29  12.43      14.30  >= 12     E
Output power, code 127, VBIAS 3.3 V (dBm)                    12.32  12.48             >= 12     E
Output power, code 127, VBIAS 3.6 V (dBm)                    12.25  12.44             >= 12     E
Output power, code 127, 1.08 V, VBIAS 3.0 V (dBm)                              12.22  >= 12     E
Output power, code 127, 1.08 V, VBIAS 3.3 V (dBm)                              12.35  >= 12     E
Output power, code 127, 1.08 V, VBIAS 3.6 V (dBm)                              12.34  >= 12     E
Drain efficiency, code 127 (%)                        44.7   34.9   42.3       45.9   >= 30     E
Drain efficiency, code 127, VBIAS 3.3 V (%)                  34.2   40.8              >= 30     E
Drain efficiency, code 127, VBIAS 3.6 V (%)                  32.7   38.4              >= 30     E
Drain efficiency, code 127, 1.08 V, VBIAS 3.0 V (%)                            43.3   >= 30     E
Drain efficiency, code 127, 1.08 V, VBIAS 3.3 V (%)                            42.9   >= 30     E
Drain efficiency, code 127, 1.08 V, VBIAS 3.6 V (%)                            41.0   >= 30     E
Supply power, code 127 (mW)                           77.9   76.3   68.7       96.9   <= 100    E
Decoder power (mW)                                                             1.49             F
Larger sideband at +-250 MHz, code 127 (dBc)          -71.8  -79.3  -69.9      -63.2  <= -40    E
Peak INL, sweep, scaling frozen at tt (LSB)           8.6    24.2   31.8       5.4    <= 5      E
Peak INL, 8 mismatch samples at tt (LSB)              9.04                            <= 5      E
Wrong steps, sweep, decoder delay 1.8 ns              0      0      0          0      0         E
Runt pulses, sweep, decoder delay 1.8 ns              0      0      0          0      0         E
RF cycles with neither code's word, sweep             0      4      4          0      0         E
Wrong steps and runts, ramp, decoder delay 1 ps       0      0      0          0      0         E
Gate pulse width spread, code 127 (ps)                5.5    6.6    7.2        2.9    <= 10     E
Gate rising-edge spread, code 127 (ps)                5.0    2.8    4.1        6.1    <= 10     E
Drain efficiency at code 63 (%)                       24.6   26.4   33.8       23.2             E
Back-off of code 63 from code 127 (dB)                5.0    3.3    2.6        5.5              E
Model against transistors, worst check (%)            0.52   1.05   0.88       0.73   <= 3      M, E
Peak INL at all codes with mismatch (LSB)             8.9    25.7   32.8       4.4              M
Peak DNL, distinct words (LSB)                        0.72   1.52   1.90       0.70             M
ACPR, test envelope (dBc), stretch                    -30.2  -26.0  -24.5      -27.9  <= -40    M
EVM, test envelope (%)                                5.8    10.4   12.3       7.9              M
====================================================  =====  =====  =========  =====  ========  ======

The corners are tt (1.2 V, 27 C, VBIAS 3.3 V), slow (ss, 1.08 V, 85 C, VBIAS
3.0 V), slow_cold (ss, 1.08 V, -40 C, VBIAS 3.0 V) and fast (ff, 1.32 V, -40
C, VBIAS 3.6 V), with the worst-case passives at slow and slow_cold and the
best-case at fast. The VBIAS rows repeat the full bench at slow and
slow_cold with VBIAS raised from 3.0 V, and the 1.08 V rows repeat it at
fast with VDD_PA and VDD at 1.08 V. Outside CI, ``make crossings`` ran the
full bench at both ends of the drain supply, the temperature and VBIAS with
typical, slow and fast transistors on the netlists of c6f6d01, and every
crossing gave at least 12.22 dBm and 32.7 % (design notes, entry 55).
Stress figures are the worst over
the fast process at -40 and 85 C and VBIAS 3.0 and 3.6 V, taken over the
whole run from reset. The supply power is that of VDD_PA, VDD and VBIAS at
full code. At tt the circuit draws 77.9 mW, and the decoder's 1.49 mW from
the flow (fast Liberty corner, the larger of its two) brings the total to
79.4 mW against the limit of 100 mW. The eight mismatch samples give 4.51 to
9.04 LSB. While rf_clk is stopped, rail_keep draws 11.6 to 12.6 mA from VDD
(section 11).

7 Transfer curve, INL and DNL
-----------------------------

The sweep visits codes 0, 15, 16, 31, 32, 47, 48, 63, 64, 79, 80, 95, 96,
111, 112 and 127, so every carry is crossed, and holds each code one
clk_code period. The plot below gives the fundamental at rf_out and the INL
against the endpoint line at every corner (same run as section 6). The
segment scales were frozen at tt before the drain strap was modelled, and
the INL misses its limit at every corner (section 15).

.. image:: sweep.png

The model gives the INL and DNL at all 128 codes. It is fitted at each
corner to the model bench's runs at codes 8, 24, 40, 72 and 120, checked
against the runs at the segment endpoints and midpoints (16, 31, 48, 63,
80, 95, 112, 127), and given the mismatch of one seeded draw (7 % per unit
switch, seed 1). The plot below gives its INL and DNL and, at tt, the
spectrum of the test envelope of section 9. The three missing codes (31 to
32, 63 to 64, 95 to 96) each give a DNL of -1 LSB.

.. image:: model.png

8 Efficiency against back-off
-----------------------------

The drain efficiency of each sweep code against its output back-off from
code 127 is plotted below (same run as section 6). Code 63, about 5 dB
below full code at tt, is the back-off bench's point. The bench takes code
63's power and efficiency over three RF cycles (13.45 to 14.95 ns) and code
127's amplitude over the same phase of its clk_code period two periods
later, not over whole clk_code periods. The efficiency at exactly 6 dB of
back-off, which the stretch row asks for, is not measured by the back-off
bench.

.. image:: backoff.png

9 Modulation
------------

ACPR and EVM come from the model, with the phase path ideal. The test
envelope is one periodic record of 65536 samples at 250 MS/s (262.144 us).
Its subcarriers are the FFT bins 1 to 600 either side of DC (3.815 kHz
apart, 4.58 MHz occupied), each carrying a 16-QAM symbol drawn with a fixed
seed. The magnitude is clipped eight times at 8.0 dB above the rms, with
the out-of-band bins set to zero after each clip, and then clipped once
more at the level that leaves a PAPR of exactly 8.0 dB. The peak maps to
code 127, and the codes pass through the decoder's ramp limit, which never
acts on this envelope. ACPR is the larger of the powers in 5 MHz at plus and
minus 5 MHz against the power in the 5 MHz channel. EVM is taken over the
occupied subcarriers after the best complex gain. The table below gives the
model's figures (same run as section 6).

=================================  =====  =====  =========  =====
Model figure, test envelope        tt     slow   slow_cold  fast
=================================  =====  =====  =========  =====
ACPR, larger side (dBc)            -30.2  -26.0  -24.5      -27.9
EVM (%)                            5.8    10.4   12.3       7.9
Phase of code 127 against code 8   +22.0  -8.4   -8.9       +30.7
=================================  =====  =====  =========  =====

The phase row is in degrees and comes from the model bench's runs.

The ACPR misses the -40 dBc stretch row. The phase of the fundamental moves
by 22.0 degrees from code 8 to code 127 at tt, and with an ideal phase path
that AM-PM spreads the spectrum (design notes, entry 50). Predistortion is
the remedy, and it is later work.

10 Code-clock sidebands
-----------------------

The decoder, the latches and clk_code switch at 250 MHz, and any load that
follows clk_code modulates the output at that rate. The full bench prints
the sidebands of the fundamental at 1.75 and 2.25 GHz over a whole clk_code
period at full code: -71.8 dBc at tt, -79.3 at slow, -69.9 at slow_cold and
-63.2 at fast, the larger of the two sides (same run as section 6). The
limit is -40 dBc.

11 Switch-gate rail
-------------------

The switch-gate rail (vrail) is regulated by drv_rail and needs no external
decoupling. Its two loops, the replica loop and the floor loop, each have
their own pass device, and the one that asks for more current sets the rail.
The replica switch has its lv gate on vrail and its hv gate on cascode_ref,
a node of two hv diodes fed from the bias mirror on VDD, and not on vcas,
because the array's output does not rise with vcas while the replica's DC
conductance would. The floor loop holds vrail at or above 1.97 times the
voltage of a PMOS diode over a small rppd tap, both hung from VBIAS on one
resistor string, so the floor follows the switch-gate PMOS threshold and
VBIAS but not VDD. It sets the rail at slow_cold and fast, where the array
loses output as vcas rises, and from VBIAS 3.0 to 3.6 V it lifts the rail by
27 mV at slow_cold and by 31 mV at the fast process with both supplies at
1.08 V. While rf_clk is stopped, rail_keep loads the rail with about the
current that the switch-gate stages draw while it runs, so the rail starts a
burst at its running value. The table below gives the rail's loops and its
behaviour when rf_clk starts on an idle rail (same run as section 6,
drv_rail, rail_keep and cas_bias from their schematics, drac_core from its
extraction).

==========================================  =====  =======  =========  =====  ========
Parameter                                   tt     slow     slow_cold  fast   Limit
==========================================  =====  =======  =========  =====  ========
Rail voltage at full code (V)               0.860  1.054    1.030      0.820
Loop setting the rail                       main   dropout  floor      floor
Phase margin of that loop (degrees)         89.1   none     92.6       88.1   >= 45
Crossover of that loop (kHz)                244    none     70         682
Rail error after start-up (%)               0.089  0.015    0.530      0.057  <= 2
Rail droop after rf_clk starts (mV)         6.4    4.8      5.9        7.1    <= 10
Recovery to within 10 mV (ns)               0      0        0          0      <= 16
Idle current from VDD, rf_clk stopped (mA)  11.6   12.6     12.7       12.5
==========================================  =====  =======  =========  =====  ========

At slow the main loop is in dropout, its pass device fully on, and the rail
follows VDD with no loop gain. The rail holds over the VBIAS range: the
full benches of section 6 at VBIAS 3.3 and 3.6 V put it at 1.054 and
1.053 V at slow, and the floor lifts it to 1.046 and 1.057 V at slow_cold.
At slow_cold the floor's pass device runs with about 50 mV across it, and
the floor loop has 26 dB of gain at low frequency (54 dB at fast).

rf_clk must rest low while it is stopped, because rail_keep takes its idle
state from a node that every rf_clk pulse discharges. The rail's excursion
when rf_clk stops, and the time rail_keep takes to turn on (about 4 ns by
estimate), have not been simulated.

12 Device stress
----------------

Stress rows judge the peak drain-source voltage of every sg13_lv and sg13_hv
device of the circuit (drv_pre, clk_buf, drv_final and its dummies, the
switches, drv_rail, rail_keep and cas_bias) against the kit model's
VDS_MAX (1.6 V for sg13_lv, 3.0 V for sg13_hv), at the fast process and
1.32 V, at -40 and 85 C and VBIAS 3.0 and 3.6 V, over the whole run from
reset. The device list is taken from the simulated netlists when the
benches are built, and each bench log names the worst device. The table
below gives the worst of the four combinations (same run as section 6).

======================================  =======  ==============================  =======
Peak drain-source voltage, fast (V)     Value    At                              Limit
======================================  =======  ==============================  =======
sg13_lv, code 127                       1.566    -40 C, VBIAS 3.6 V              1.6
sg13_hv, code 127                       2.154    85 C, VBIAS 3.0 V               3.0
sg13_lv, code 32                        1.564    -40 C, VBIAS 3.0 V              1.6
sg13_hv, code 32                        2.107    85 C, VBIAS 3.6 V               3.0
======================================  =======  ==============================  =======

The kit's model also lists VDB_MAX = 1.6 V for sg13_hv, which the process
specification's 12 V junction breakdown contradicts, so drain-bulk voltage
is not judged.

13 Decoder
----------

seg_decoder was placed and routed by the kit's stock OpenROAD flow on
sg13g2_stdcell at 250 MHz, and its routed netlist was timed by OpenSTA one
Liberty corner at a time with a 5 % derate. Its outputs are constrained to
settle between 1 ps and 1.8 ns after clk_code rises, the window that the
drv_pre latches accept, with 50 ps of clock uncertainty for setup. The
table below gives the flow's figures (same run as section 6).

=================================  ============  ============  =======
Figure                             slow Liberty  fast Liberty  Limit
=================================  ============  ============  =======
Setup slack (ns)                   0.876         1.385         >= 0
Hold slack (ns)                    0.104         0.090         >= 0
Power (mW)                         0.98          1.49
Detailed-route DRC violations      0                           0
Testbench errors, codes checked    0, 128                      0, 128
Unknown outputs after reset        0                           0
=================================  ============  ============  =======

The slow Liberty corner is 1.08 V and 125 C, the fast one 1.32 V and -40 C.
The testbench and reset rows come from Icarus on the RTL (L), the others
from the routed netlist (F). In a run of the same flow outside CI, which
gave the same slacks, the outputs settled 0.32 ns (fast) to 0.87 ns (slow)
after clk_code rose, and the flow's report gave the power at the slow
corner, which the bench does not print.

The power is the flow's vectorless figure at an input activity of 0.1 per
clk_code period. It is added to the supply power of section 6 at the fast
Liberty corner, the larger of the two. The self-checking testbench applies
every code, ramp-limited steps up and down across every segment, a reset in
mid-stream and 4000 random steps, and compares every output word with its
reference model. The reset test starts from unknown inputs and finds no
unknown output after reset.

14 Layout
---------

drac_core is drawn by a Magic script with zero DRC errors and an LVS match,
and its extraction is what the benches simulate. The switches of each
segment keep the segment's finger width, the segments are interleaved along
one drain bus, and every gate is strapped from both ends. The plot below
was drawn from the drawn core by ``make layout-plot``.

.. image:: layout.png

15 Open rows
------------

The rows below are not met or not measured in the run of section 6, or for
the CI budget not met in every run, and are listed in ``signoff/pending``
with their reasons.

==================  ======================================================  ============================
Row                 Best figure (run of section 6)                          Limit
==================  ======================================================  ============================
inl_peak            5.4 LSB at fast, 31.8 LSB at slow_cold                  5 LSB at every corner
inl_peak_mismatch   4.51 to 9.04 LSB over 8 samples at tt                   5 LSB in every sample
acpr (stretch)      -30.2 dBc at tt, -24.5 dBc at slow_cold (model)         -40 dBc
backoff (stretch)   not measured (code 63: 23.2 to 33.8 %, 2.6 to 5.5 dB)   15 % at 6 dB back-off
wrong_words         4 RF cycles at slow and at slow_cold                    0 at every corner
ci_cpu_budget       154.1 CPU-minutes in CI (133.9 in that of 3883371)      150 CPU-minutes
==================  ======================================================  ============================

The INL at the slow and cold corners follows the switches' conductance
ratio, which the rail's replica does not hold across corners, and the
scales were frozen at tt before the drain strap was modelled. The design
notes record the attempts on each row.
