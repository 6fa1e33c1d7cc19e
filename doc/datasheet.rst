Boxtone datasheet
=================

1 Description
-------------

Boxtone is a polar digital-to-RF-amplitude converter on IHP SG13G2. A 7-bit
amplitude code sets the envelope of a 2.0 GHz class-E output into 50 ohms.
The code gates the phase-modulated RF clock into 20 cascoded switches that
share one class-E network, so the output amplitude follows the number of
switch units that conduct.

The switch-gate stage runs from a rail regulated on the die (drv_rail),
which holds the on-resistance of a replica switch and has a floor for the
slow, cold corner. rail_keep loads the rail while rf_clk is stopped, and
clk_buf drives the latch clocks of the code latches, so the load on rf_clk
does not follow the code clock. The switch array has four thermometer segments of five
binary-weighted switches. Each switch is one sg13_lv_nmos (L 0.13 um) under one sg13_hv_nmos
(L 0.45 um), with binary weights set by finger count. Piecewise AM-AM
linearization scales the finger width of each segment so that the INL at
the segment endpoints balances each segment's bow at the typical corner. The scaling is frozen
there, and no trim is applied.

2 Differences from the published design
---------------------------------------

The power RF-DAC thesis builds the DRAC from an LDMOS switch die driven by a
40 nm CMOS driver die. Boxtone puts the function on one die, which changes
three things.

* Cascoded sg13_lv/sg13_hv switches replace the LDMOS. The hv device holds
  the drain swing, and the lv device switches at the driver's 1.2 V.
* The driver shares the die, so no inter-die ESD loads the switch gates.
* The push-pull pair becomes a single line-up into one class-E network.

3 Pins
------

The pins of the ``boxtone`` level are listed below. The decoder
(``seg_decoder``) sits in front of it and drives ``bit0`` to ``bit19``.

=============  =========  ==========================================================================================
Pin            Direction  Function
=============  =========  ==========================================================================================
rf_clk         input      RF clock, 2.0 GHz, 37.5 % high, 0 to VDD, rests low when stopped, 0.69 to 0.73 pF
clk_code       input      code clock, 250 MHz, rf_clk divided by 8
bit0..bit19    input      switch word from the decoder, 5 bits per segment
vdd_pa         supply     drain supply, 1.08 to 1.32 V
vdd            supply     driver and decoder supply, 1.08 to 1.32 V
vbias          supply     cascode bias rail, 3.0 to 3.6 V
rf_out         output     RF output into 50 ohms
vss            supply     ground
=============  =========  ==========================================================================================

4 Operation
-----------

Code k = 32 s + b turns on every segment below s and the binary value b in
segment s. A full segment is 31 units, so codes 31 and 32, 63 and 64, and 95
and 96 give the same switch word. These three missing codes give a DNL of
-1 LSB at each and are inherent to four segments of five bits.

The decoder registers the code on the rising edge of clk_code and moves the
decoded code by at most 32 codes per clk_code period, so a step from 0 to
127 takes four periods. A code presented 0.4 ns before a clk_code edge reaches
the switch word one period after that edge. Reset clears every bit.

Each switch has a latch that takes its bit only while both rf_clk, buffered
on the die by clk_buf, and clk_code are low, two nanoseconds after the decoder launches, and holds it
while the NAND gates rf_clk. A bit therefore never changes while a switch
pulse is in progress. clk_code must change while rf_clk is high, and the
decoder's output delay must stay under half a clk_code period. The rf_clk
input capacitance (0.69 pF with rf_clk high and 0.73 pF low at tt, wire
included) does not change with clk_code, because only the NAND clock inputs
and the clock buffer hang on it. Steps of the
code with a decoder output delay of 1 ps and of 1.8 ns, which bracket the
0.14 to 0.53 ns that the standard-cell Liberty gives for register and buffer
at every corner, give no runt pulse and no wrong step at any corner.

5 Electrical characteristics
----------------------------

The table below gives the results of the CI run named in the README at each
corner, with drac_core taken from its capacitance-only extraction and the
other blocks from their schematics (E and S in the table). Output power,
efficiency, supply power and sidebands are taken over two whole clk_code
periods at full code.

==========================================  =====  =====  =========  =====  ========  ======
Parameter                                   tt     slow   slow_cold  fast   Limit     Source
==========================================  =====  =====  =========  =====  ========  ======
Output power, code 127 (dBm)                13.10  12.28  12.18      13.73  >= 12     E, S
Drain efficiency, code 127 (%)              44.7   34.9   43.2       43.1   >= 30     E, S
Supply power, code 127 (mW)                 77.7                            <= 100    E, S
Sidebands at 1.75 and 2.25 GHz (dBc)        -76.3  -90.1  -69.8      -65.0  <= -40    E, S
Peak INL, scaling frozen at tt (LSB)        8.4    24.1   26.7       6.3    <= 5      E, S
Peak INL, 8 mismatch samples at tt (LSB)    10.01                           <= 5      E, S
Wrong steps in the 16-code sweep            0      0      0          0      0         E, S
Runt pulses in the sweep                    0      0      0          0      0         E, S
Peak sg13_lv VDS, code 127 (V)                                       1.567  <= 1.6    E, S
Peak sg13_hv VDS, code 127 (V)                                       2.188  <= 3.0    E, S
Peak sg13_lv VDS, code 32 (V)                                        1.565  <= 1.6    E, S
Peak sg13_hv VDS, code 32 (V)                                        1.960  <= 3.0    E, S
Drain efficiency at code 63 (%), stretch    24.5   26.4   32.2       18.7   >= 15     E, S
==========================================  =====  =====  =========  =====  ========  ======

The corners are tt (1.2 V, 27 C, VBIAS 3.3 V), slow (ss, 1.08 V, 85 C,
VBIAS 3.0 V), slow_cold (ss, 1.08 V, -40 C, VBIAS 3.0 V) and fast (ff,
1.32 V, -40 C, VBIAS 3.6 V). Stress figures are the worst over the fast
process at -40 and 85 C and VBIAS 3.0 and 3.6 V, taken over the whole run
from reset. The INL does not meet its limit yet. At ff, -40 C and 1.32 V
with the worst-case passives, a crossing outside the locked corners, the
output is 11.76 dBm.

6 Device stress
---------------

Stress rows judge the peak drain-source voltage of every sg13_lv and sg13_hv
device of the circuit (drv_pre, clk_buf, drv_final and its dummies, the
switches, drv_rail, rail_keep and cas_bias) against the kit model's
VDS_MAX (1.6 V for sg13_lv, 3.0 V for sg13_hv). The device list is taken
from the simulated netlists when the benches are built, and each bench log
names the worst device. The kit's model
also lists VDB_MAX = 1.6 V for sg13_hv, which the process specification's
12 V junction breakdown contradicts, so drain-bulk voltage is not judged.

7 Switch-gate rail
------------------

The switch-gate rail (vrail) is regulated by drv_rail and needs no external
decoupling. While rf_clk is stopped, rail_keep loads the rail with about the
current that the switch-gate stages draw while it runs, so the rail starts
a burst at its running value. The rail's excursion when rf_clk stops, and
the time rail_keep takes to turn on (about 4 ns by estimate), have not been
simulated. The table below gives the rail's
behaviour when rf_clk starts on an idle rail, from the burst bench
(drv_rail, rail_keep and cas_bias from their schematics, drac_core from
its extraction).

==========================================  =====  =====  =========  =====  ========
Parameter                                   tt     slow   slow_cold  fast   Limit
==========================================  =====  =====  =========  =====  ========
Rail droop after rf_clk starts (mV)         6.4    4.8    5.9        6.5    <= 10
Recovery to within 10 mV (ns)               0      0      0          0      <= 16
Idle current from VDD, rf_clk stopped (mA)  11.6   12.6   11.9       12.0
==========================================  =====  =====  =========  =====  ========

rf_clk must rest low while it is stopped, because rail_keep takes its idle
state from a node that every rf_clk pulse discharges. The supplies may come
up in either order: with VBIAS at 3.6 V and VDD at 0, no device of drv_rail
or cas_bias sees more than 2.56 V of drain-source voltage (operating point at
the fast process).
