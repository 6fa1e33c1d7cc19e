Design notes
============

Each entry gives a failure met while designing, its cause and the fix. The
runs named are those of the schematic.

1 Wide hv device bootstraps its own gate
----------------------------------------

A probe of the stack as one 1.3 mm sg13_lv_nmos under one 1.7 mm
sg13_hv_nmos, with an ideal 2.0 GHz gate drive into the class-E network, left
the middle node at 2.4 V after each turn-off, with the drain at 2.56 V. The
stack did not block and the probe gave 10.4 dBm at 23 % drain efficiency.

The kit's sg13_hv_nmos model (rfmode 0) adds a gate resistance with a fixed
part per instance (rgo 35 ohm) that does not shrink with the finger count.
With one wide instance the internal gate follows the drain through C_gd, and
the hv keeps conducting into the middle node. The same total width as 4 or
16 instances gave 1.76 V and 1.40 V, and changing ng alone changed nothing.

The array has one device per switch, so no instance is wider than 16 units.
In the array probe the middle node of the largest switch peaks at 1.30 V at
tt. The drawn layout must strap the hv gates of each switch from both ends.

2 d_source drops a step before the first time point
---------------------------------------------------

A code schedule whose first change was at 0.05 ns never reached the decoder,
and the full bench gave no output at all. XSPICE d_source missed the row that
came before the simulator's first time point. Every schedule now presents its
first code at 0.2 ns, after reset and before the first clk_code edge.

3 The Icarus co-simulation runs once per deck
---------------------------------------------

An operating point taken before the transient, to read the unloaded cascode
bias, stopped the transient's co-simulation ("This VVP simulation has already
run and can not be reused"). The benches now carry an unloaded replica of
cas_bias, whose node is the target for the mean of vcas.

4 Network from the idealized equations
--------------------------------------

The class-E network solved from the idealized design set (shunt 1.0 pF with
the stack taken as 3.8 pF, L_dc 0.91 nH, L_s 4.3 nH, C_0 2.74 pF, C_m
1.47 pF) gave 10.7 dBm at 25 % drain efficiency in the full bench at tt. The
stack's charge-equivalent capacitance to 3.5 V is only 2.6 pF at tt, so C_s
was far below its design value. The network was re-solved by a search over
the five elements with the switch array driven by an ideal gate pulse at tt,
for drain efficiency with at least 30 mW out and a drain peak under 3.6 V:
shunt 2.7 pF, L_dc 0.94 nH, L_s 4.22 nH, C_0 3.07 pF and C_m 1.97 pF. The
full bench then gave 14.5 dBm at 47 % at tt.

5 Stack resistance spread across corners
----------------------------------------

The stack bench, with the whole array on and carrying 0.18 A, gives 1.88 ohm
at tt, 4.30 ohm at slow (ss, 85 C, 1.08 V, VBIAS 3.0 V), 2.14 ohm at slow_cold
and 1.20 ohm at fast. The spread is 3.6 to 1, not the 1.6 to 1 of the plan,
because the hv device sees both the lower gate drive of VBIAS 3.0 V and the
mobility loss at 85 C. At slow the stack exceeds the 4 ohm at which the plan
expected the output row to fail, and the full bench gives 11.0 dBm there.

6 Each code needs a whole clk_code period
-----------------------------------------

The plan budgeted the sweep at 3 ns per code (53 ns). The decoder takes one
code per clk_code period of 4 ns, so the sweep holds each code 4 ns and runs
67 ns. Its fundamental is taken over the last three RF cycles before the next
code reaches the switches.

7 Driver NAND overloaded by the largest switch
----------------------------------------------

After the second scaling pass the sweep at tt reported a wrong step from code
111 to 112 (+0.17 LSB for a one-code step). The gate pulse of the largest
switch (bit 4 of segment 3, 31 units after scaling) rose 55 ps after the
others, because the drv_pre output inverter grew with its switch while the
NAND in front of it stayed at the size designed for a 16-unit switch.

Holding the output inverter at that size moved the problem to the slow
corners, where the same chain gave 93 ps pulses peaking at 0.73 V, 12 runt
pulses and a step from 111 to 112 that fell by 25 LSB. The NAND now has its
own width parameter, and above 16 units the whole chain is the 16-unit chain
scaled with the switch. A probe of that chain at ss, 85 C and 1.08 V gave a
174 ps pulse at full swing.

8 Wide switch devices over the lv rating
----------------------------------------

Once the largest switch was driven at full strength, the full bench at fast
(VBIAS 3.6 V, -40 C) gave a peak of 2.05 V on its middle node, and 1.65 V on
the next largest, against 1.6 V. After scaling, bit 4 of segment 3 is one
device of 31 units (425 um of hv), and the fixed gate resistance of each hv
instance (entry 1) lets its gate follow the drain at turn-off. Switches above
about 8 scaled units are now built from equal devices in parallel (bit 4 of
segment 2 as two, bits 3 and 4 of segment 3 as two and four), each with its
own mismatch draw. The largest middle-node peak then fell to 1.58 V at
-40 C, and the peak moved to the small devices.

9 Cascode bias window
---------------------

With the split array, the full bench at fast gave 1.606 V on the middle node
of a small switch at 85 C and VBIAS 3.6 V, and 2.93 V across an hv device at
-40 C and VBIAS 3.0 V. The middle node of an off switch sits at vcas less the
hv threshold, so the ratio trades one limit against the other within about
60 mV. The divider now has 20 of 31 equal rppd units below the tap (ratio
0.645, 49.7 uA at 3.3 V) in place of 13 of 20.

10 Decoder output delay at its extremes
---------------------------------------

The sweep was run at tt with the decoder's output delay at 1 ps and at
1.8 ns in place of its typical 210 ps, with the array of entry 7 before the
split of entry 8. Both runs gave no runt pulse, no wrong step and the same
peak INL (3.19 LSB), because the drv_pre latches open only in the
clk_code-low half, 2 ns after the decoder launches. These two runs are not
part of CI.

11 Corner INL with the scaling frozen at tt
-------------------------------------------

With the switches working as resistors, the amplitude at each code follows
the ratio of the array's conductance to the load's, and that ratio moves
with the stack resistance across corners (entry 5). The scaling frozen at tt
therefore bows the other way at slow and further the same way at fast. The
sign-off run of the split array gave the peak INL below.

The two levers of the plan were each tried on transistors, in a copy of the
design, by repeating the linearization at tt and then sweeping every corner
(``make linearize``). Lever A raises R_L/R_on at full code by making every
switch 1.4 times wider (unit 14.7 um lv and 19.2 um hv, shunt capacitor
reduced to 1.7 pF for the larger stack). Lever B raises the current-limited
share by making the hv devices 0.6 times as wide (unit 8.2 um, shunt
capacitor 3.5 pF), so that they saturate over more of the range.

============================  ======  ======  =========  ======
Peak INL (LSB)                tt      slow    slow_cold  fast
============================  ======  ======  =========  ======
Design as signed off          3.5     17.7    14.3       18.8
Lever A, 1.4 times wider      2.7     15.7    10.6       19.3
Lever B, hv 0.6 times         2.7     13.9    10.7       16.2
============================  ======  ======  =========  ======

Neither lever holds 5 LSB at any corner but tt. Lever B gains the most, but
its output power at slow falls from 11.1 dBm to 10.0 dBm, deeper below the
12 dBm row. Lever A's scaling had not settled within 1 % after three passes,
so its row uses the scales that the third pass computed, run at every
corner. The next design is the regulated driver rail of the plan, which
holds the on-resistance across corners.

12 Output power at slow
-----------------------

The sign-off run gives 11.1 dBm at slow against 12 dBm, with 36 % drain
efficiency. The 1.4 times wider array of lever A (entry 11), whose stack
resistance is about 1.4 times lower, gave only 11.3 dBm at slow in the full
bench, so the stack resistance is not what limits the output there. At slow
the hv gate sits at 0.645 times VBIAS 3.0 V (1.94 V), the lowest vcas of any
corner, while the network was solved at tt. Both remain to be examined: a
cascode bias that does not follow VBIAS would also widen the stress window of
entry 9, because the lv limit binds at VBIAS 3.6 V and the hv limit at
3.0 V.
