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

13 Small bits and small segments ran late
-----------------------------------------

In the revision 3 drivers every device from the NAND on scales with its
switch. With the finger count following the binary weight, bit 0 of every
segment ran 40 ps late and 13 ps narrow at tt, because each finger end adds
fixed junction perimeter. With one finger per unit the finger width followed
the segment scale, and at slow segment 0 ran 23 ps late and 29 ps narrow.
Each unit's driver is now f single-finger copies with f = round(S/0.3), so
every segment's finger is about 0.3 of a unit, and the spreads fell to 5 to
8 ps. The pulse also shrank from 187 to 130 ps at slow_cold ahead of the rail
stage, because the lv pmos is weak at -40 C; pmos/nmos ratios of about 2.5
in every stage restored 190 ps at tt.

14 Rail amplifier and loop
--------------------------

The first drv_rail amplifier had an 8/2 um mirror load, which could not take
the pass gate below 0.26 V at slow, so the rail sat 41 to 48 mV under vdd in
dropout. A 20/6 um load reaches 0.14 V, and the dropout is 17 mV at 8.2 mA.
The loop gain was then 36.6 dB, and vrail moved 16 mV between 65 ohm and
10 kohm of load; an 8/4 um input pair raised it to 49 to 60 dB. A 12 pF
Miller capacitor put the crossover at 15 kHz; 2.4 pF gives 0.25 to 1.2 MHz
with 85 to 89 degrees of margin (rail_loop at tt, slow_cold and fast). At
50 uA and an 11 um reference the replica held rho 36 % high at tt against
slow; 56 uA and 11.7 um brought tt and fast within 4 %.

15 Rail start in the whole-circuit benches
------------------------------------------

No bench of 25 to 70 ns settles the rail, and every millivolt of error in a
preset pass-gate voltage moves vrail by about 10 mV within the bench, so no
preset expression in vdd and vbias holds it. The benches of the regulated
design hang the mean switching load on the rail for the operating point
only, so the loop solves its own gate under load before the first RF edge,
and the replica rail that the benches compare with carries the same load.
With the code held at 0 the mean error was -0.4 mV at tt and +0.7 mV at fast.
The old vcas start of 20/31 VBIAS left the new divider 41 mV low and was
replaced by a lift through the divider's Thevenin resistance.

16 Layout generator slips
-------------------------

Drawing drac_core met five faults of the kit's Magic generators, each fixed
in the script: gate bars in Metal2 too near the source strips (bars in Metal1
only), two generated cells of different size under one name (every cell
renamed), ntap paint that writes nBuLay and extracts as pnpMPA (taps drawn
as nsd and psd), cap_cmim clamped to 30 um (wmax and lmax given), and finger
widths rounded up to 10 nm, 1.04 % over the LVS tolerance (such a device is
drawn as two cells 10 nm apart). The drawn core then passed DRC, LVS (232
devices, 45 ports) and extraction (6278 fF of wiring), and its planted fault,
every hv finger drawn at its lv width, failed LVS.

17 Extracted core too slow to simulate
--------------------------------------

Magic extracts one device per finger, 4108 in drac_core against 232 in the
schematic. A 5 ns switching run of the extracted core took 212 s on one
thread. Merging each device's fingers as m copies keeps every capacitor and
junction area and leaves 300 devices; the same run took 15 s, with the same
drain voltage (1.16003 V against 1.16002 V) and rail current (8.935 mA).

18 Third attempt on corner INL and output power
-----------------------------------------------

Revision 3 of the plan regulates the supply of the switch-gate stage
(drv_rail) against a static replica of one sixteenth of a switch unit and an
rppd reference, with dummy gate loads, an array with 1.5 times the lv unit
(15.75 um) and a class-E match by a shunt inductor (R_L' 15 ohm, L_dc
0.705 nH, shunt 4.6 pF, L_s 3.17 nH, C_0 1.45 pF, L_m 2.6 nH). The lv unit
was first 2 times the first cut's, which drew 106 mW at tt, and 1.5 times
brought that to 89.6 mW. Its first cut is commit 6038751. The table gives its runs on the schematic. The sweeps and
the full run at tt used the scales of the second linearization pass, and the
full runs at the other corners the first cut's scales.

==============================  ======  ======  =========  ======
Regulated rail, static replica  tt      slow    slow_cold  fast
==============================  ======  ======  =========  ======
vrail (V)                       0.84    1.06    0.84       0.79
Output power, code 127 (dBm)    13.3    13.3    7.1        13.9
Drain efficiency (%)            39.1    36.8    22.5       38.3
Peak INL, sweep (LSB)           3.2     10.6    not run    4.0
==============================  ======  ======  =========  ======

At tt and fast the replica held rho within 4 % of the slow corner in dropout
(1.72, 1.71 and 1.79 on the 21 um unit). At slow_cold it regulates to
0.83 V, where the switch-gate stage does not form its pulses (gates reach
0.65 to 0.70 V), and the output collapses. The slow INL of 10.6 LSB comes
from the mismatch between the rho that slow reaches in dropout on the
15.75 um unit (1.69) and the rho that the replica holds at tt. The tt sweep also
had one repeated-word step (95 to 96, -0.27 LSB) and one runt pulse, and the
slow sweep two runt pulses, because the dummy gate draws 21 % less charge
than a switch gate, so the rail moves 15 to 34 mV with the code.

Three other variants were run. With the rail held in dropout (reference
6 um) the full bench gave 15.9 dBm and 130 mW at tt, 14.0 dBm at slow_cold
and an lv peak of 1.6125 V at fast, and the INL bench gave 21.6 LSB at tt,
so the rail must regulate at tt for supply power. A switch-gate pmos of 0.8
in place of 0.5 of the switch width gave 2.7 dBm at slow_cold, and 1.9 dBm
with the first stage 1.5 times wider. A replica switched by its own unit
chain, with vrail forced to its predicted value, gave rho 1.43 at slow_cold
(11.8 dBm) and 2.15 at fast, 20 % off slow each way.

The static replica measures the lv switch's DC on-resistance, which the
higher mobility at -40 C keeps low, while the switch-gate stage is limited
by its pmos. The lv pmos saturation current per um is 52 uA at 0.86 V and
tt and 53 uA at 0.79 V and fast, the two regulated points, but only 30 uA at
0.83 V at slow_cold, which needs 0.95 V for the same current. A second
replica of that pmos, run in parallel on its own pass device so that the
weaker of the two sets the rail, should by these currents hold slow_cold at
about 0.95 V and leave tt and fast where they are. That design and a dummy gate that carries
the switch's drain-side charge are the next step, so the product stays on
the first cut and both rows stay open with the figures of entry 11.

19 Switch-gate stage starved at slow_cold
-----------------------------------------

The static replica of entry 18 left slow_cold at 0.83 V. In the revision-3
snapshot (commit fbee465, not in the product) drv_rail has a second loop,
which holds vrail at no less than 2.2 times the source-gate voltage of a
diode-connected lv pmos (120/0.13 um) fed from the bias of VBIAS. Its own
amplifier drives its own pass device (1000/0.13 um) in parallel with the
main one, so the loop that asks for more sets the rail and the other's pass
device turns off. A bare diode voltage could not serve, because the
reference current moves against the pmos: 5.1 uA at slow_cold and 15 uA at
fast, which left only 0.11 V between the two where the rail needs 0.19 V.
The diode runs in weak inversion and the amplifier compares a 1/2.2 tap of
the bleed divider with it. The floor is 0.71 V at tt and 0.74 V at fast, 152
and 56 mV under the main loop, and sets slow_cold at 0.97 V. There the full
bench on the schematic gave 13.1 dBm at 41.9 % (7.1 dBm and 22.5 % before),
and the switch gates peak at 1.01 to 1.03 V. rail_loop gives 89.4 degrees
for the floor loop at slow_cold, and 111.5 degrees at ss, 11 C and 1.08 V,
where both pass devices conduct (68 % in the floor loop). The floor adds 59
uW at tt.

20 Dummy gate missed the drain-side charge
------------------------------------------

A switch gate also takes charge through its drain overlap, because the
switch's middle node falls as the gate rises. The dummy gate of entry 18 had
its drain on vss and drew 21 % less charge than the switch gate at tt, so the
rail's load changed with the code. A wider dummy tracks at one corner only
(a 1.265 times wider one left 1.090, 1.056, 0.988 and 1.105 of the code-0
current at full code at tt, slow, slow_cold and fast), a precharge gated by
the complement input took its drain to 1.66 V at fast, and a dummy cascode
added 11 to 24 mA. The dummy is now split into two halves of the switch's
fingers at 0.53 of its width, one with its drain on vss and one whose drain
a small pmos refills to vdd while the dummy is off. The extracted core draws
the same switching current within 1.8 % at codes 0, 16 and 127 at every
corner, against 21 to 27 % before, and the schematic within 3.2 %. The
dummies add 3.8 mA of vdd current at code 0 at tt and nothing at full code,
and their drain peaks at 1.39 V at fast.

21 Extracted core in the whole-circuit benches
----------------------------------------------

Every bench of the revision-3 snapshot first stopped because the drawn core
did not match its schematic: the schematic's segment scales were passed down
from boxtone, and the core's own defaults were 1. The frozen scales now
stand on the drac_core line too, written there by make linearize, and the
LVS netlist rule fails when the two lines differ. The stress benches then
stopped on the probes of the middle nodes, because extraction names a net
after the schematic only where the match is unique, and the parallel devices
of bits 14, 18 and 19 came out unnamed. The finger merge now names every
node between a switch's lv and hv device by its schematic path.

22 Regulated design on the extracted core
-----------------------------------------

With the floor of entry 19, the split dummy of entry 20 and the drawn core
extracted, the full and sweep benches were run at each corner (signoff sim,
one run per bench and corner, before the changes of entries 23, 24, 26 and
27). The table gives the figures of the extracted core with the other
blocks as schematics.

==============================  ======  ======  =========  ======
Rail with floor, extracted      tt      slow    slow_cold  fast
==============================  ======  ======  =========  ======
vrail (V)                       0.857   1.057   0.971      0.790
Output power, code 127 (dBm)    13.6    13.2    13.1       14.0
Drain efficiency (%)            43.8    39.1    45.7       41.2
Supply power (mW)               91.6    89.3    78.0       105.2
Peak INL, sweep (LSB)           4.0     15.2    15.8       7.6
Wrong steps in the sweep        0       1       1          0
Runt pulses in the sweep        1       2       3          0
Gate pulse width spread (ps)    6.4     13.7    20.0       7.0
Gate rising-edge spread (ps)    28.3    32.6    36.7       23.7
==============================  ======  ======  =========  ======

The output power and efficiency rows now hold at every corner, where the
first cut gave 11.1 dBm at slow. Three faults keep the design out of the
product, because the first cut meets those rows. Each runt is the first
pulse of a bit that turns on, about 0.43 ns after the code takes effect,
so the latch of drv_pre passes the new bit too close to the rf_clk rising
edge. The wrong step from 111 to 112 at slow and slow_cold comes from bit
19 alone in segment 3: at slow_cold its pulse is 175 ps wide against 218 ps
at full code, because its switch turns on against a drain that fewer
switches hold down. The edge spread follows 1/weight (bit 0 of each segment
20 to 28 ps late at tt), because each switch gate carries about 8 fF of
strap and run wiring that does not scale with the bit, half of bit 0's own
gate load.

The INL at slow and slow_cold stays near the first cut's. The conductance
ratio of the rho bench is 1.49 at tt and 2.50 at slow in dropout on the
extracted core, so the static replica regulates tt to a lower rho than slow
reaches at 1.06 V. The DC on-resistance that it holds does not predict the
ratio under pulsed drive across temperature, as entry 18 found for the
switched replica too. A replica target set from slow's ratio would raise tt
to slow's drive and its supply power with it.

23 Decoder never reset in the benches
-------------------------------------

The co-simulated decoder resets on the falling edge of rst_n, and the
benches held rst_n low from time 0, so no edge reached it and its registers
stayed unknown. Every bit came up at the first clk_code edge that followed,
and the full bench stepped from 0 to 127 at 7.2 ns in place of ramping to
reach full code at 19.0 ns. rst_n now starts high and falls at 100 ps. On
the first cut the full bench then gives the same output power and
efficiency at every corner (14.57 dBm at tt, 11.12 at slow, 12.22 at
slow_cold, 16.1 at fast), and the peak drain-source voltages at fast become
1.579 V (lv) and 2.758 V (hv), against 1.590 and 2.944 V from the step.

24 Simulation time under XSPICE
-------------------------------

Device evaluation takes 88 % of a whole-circuit run, so its time follows the
number of Newton iterations, which the truncation error sets. ngspice cuts
trtol from 7 to 1 for the whole circuit as soon as an XSPICE part is
present, and the decoder, its bridges and the code source are such parts,
which doubled the time points. Replacing the decoder by plain sources gave
the same iteration count as keeping the co-simulation with xtrtol=7.
xtrtol=7 with gear order 2 lost 4.6 mV of the hv drain-source peak at
slow_cold on the regulated design, and trapezoidal integration keeps every
figure within 2 mV, 0.05 dB and 1 ps. With KLU as well, the full bench runs
2.1 to 2.4 times faster (4.3 against 11.4 s per ns at tt), and the tt sweep
moved its peak INL by 0.01 LSB. Looser reltol or chgtol moved the peaks by
2 mV or more when combined, and interp corrupted the gate waveforms.

25 Crossed corners
------------------

The specification's ranges allow crossings that the locked corners do not
hold. `make crossed` runs the full bench once at each, outside CI
(signoff/crossed/crossed.toml): ff at 85 C with VDD 1.08 V and VBIAS 3.0 V,
ss at -40 C with VDD 1.08 V and the best-case passives, and ff at -40 C with
VDD 1.32 V and the worst-case passives. The table gives the first cut on
the schematic (after the changes of entries 23 and 24) and the regulated
design on the extracted core (entry 22 for the first two, with the changes
of entries 23 and 24 for the third).

==================================  ============  =============  ========
Full bench                          fast_hot_low  slow_cold_bcs  fast_wcs
==================================  ============  =============  ========
First cut, output power (dBm)       12.8          11.9           16.5
First cut, drain efficiency (%)     44.5          42.5           53.3
First cut, peak lv VDS (V)          1.218         1.240          1.548
Regulated, output power (dBm)       14.7          13.6           12.3
Regulated, drain efficiency (%)     43.1          44.5           39.5
Regulated, vrail (V)                1.066         0.974          0.743
==================================  ============  =============  ========

The first cut misses the output power at ss, -40 C with the best-case
passives (11.9 dBm), as it does at slow, and pout_full stays listed. The
regulated design holds every row at the crossings, but at ff with the
worst-case passives its rppd reference puts vrail at 0.74 V, and the output
is only 0.3 dB over the limit. rail_loop at ff, 85 C and 1.08 V (and at
125 C) shows the rail in dropout at 1.07 V, with no crossover.

26 Gate wiring that does not scale with the bit
-----------------------------------------------

The fixed wiring of each switch gate is almost all capacitance to vss, about
7.6 fF per gate in segment 0. Every switch column now sits at the deepest
column's floor, so the Metal5 run from the driver row is about 24 um long in
every segment in place of up to 51 um, the run is 0.3 um wide per switch
unit up to 1 um, and the lv gate is strapped on one side. That cut the
fixed part to about 5.3 fF, and the full bench on the extracted core gave
an edge spread of 23.4 ps at tt and 32.1 ps at slow_cold (28.3 and 36.7
before), with 13.7 dBm at tt, and added about 79 fF to the drain and 76 fF
to vcas. Extra width in drv_final alone made the spread worse, because
drv_pre, sized for the bit alone, then drives a larger input. One extra
unit copy in every drv_final and drv_pre, tried in a copy of the netlists,
gave 8.2 ps at tt and 14.3 ps at slow_cold, where bit 0's rail-supplied
pull-up at -40 C still runs late, so both spread rows stay open.

27 Latch charged through the bit line
-------------------------------------

In the regulated design each runt was the first pulse of a bit turning on.
The latch node of drv_pre carried the whole clock-gate input (23.6 um for
bit 14, 42 um for bit 19) and was charged through the decoder's output, so
it reached only 0.78 V when rf_clk rose, and the keeper then pulled it back
to about 0.7 V. Bit 19's latch crept up over 2 ns, which dropped its first
five pulses at code 112 and made the wrong step from 111 to 112. Two
inverters now buffer the bit into the latch, a pmos pass gated by clk_code
and clk opens it as clk falls, and inverters of one copy per four clock-gate
copies drive the clock gates from the latch. The tt sweep then had no runt
and no wrong step (INL 4.28 LSB), and at slow_cold the wrong step was gone
(1307.2 to 1323.7 mV) with 2 runts left on g18, whose latch output still
reaches the clock gate late. Bit 19's first pulse after it turns on is still
dropped at slow and slow_cold. The sweeps of the snapshot (commit fbee465)
at every corner then gave no wrong step anywhere, runt pulses only at
slow_cold (2), and peak INL of 4.44, 15.5, 16.2 and 7.3 LSB at tt, slow,
slow_cold and fast. At slow its rail row was not judged, because signoff
takes a rail error of 0.22 mV against the 10 mV bound for a unit slip; the
sweep bench of the snapshot needs as_printed for vrail_code_error_mv.

28 Latch path longer than the clk low phase
-------------------------------------------

After the change of entry 27 the delay bench at slow_cold still gave one
runt, the first pulse of bit 18 as it turned on. A probe of its drv_pre
showed why: the window opened as rf_clk fell at 18.72 ns, and the bit
reached the clock gates only at 19.03 ns, 10 ps before rf_clk rose again.
The latch node took 130 ps to cross, because the keeper nmos, released by
enable_n two gate delays after clk fell, held it against the pass pmos.
Each of the two inverters that follow took a further 85 to 95 ps, because
the latch inverter was fixed while the clock-gate buffer grew with the bit.
A bench of drv_pre alone, with rf_clk through 50 ohm and 0.8 pF, puts the
margin from the clock gates' input to the next rf_clk rise at -25 ps
(turn on) and -72 ps (turn off) for bit 19 at slow_cold.

The keeper nmos is now released by clk and clk_code themselves, through two
parallel devices, so it never holds the latch against the pass gate, and
the enable inverter is gone. The input buffers, pass gates, latch inverter
and the nor that makes enable take one copy per 24 clock-gate copies (at
least one), so bit 19 has four. The bench of drv_pre alone then gives bit
19 a margin of 64 and 63 ps at slow_cold, 74 and 69 at slow, 155 and 158
at tt and 206 and 209 at fast, and bit 0 84 ps at slow_cold. The added
devices put about 11 % more load on rf_clk. With this change the delay
bench at slow_cold gave no runt and no wrong step at either decoder delay,
the sweep at slow_cold no runt and no wrong step (peak INL 15.7 LSB), and
the full bench at tt 13.69 dBm at 44.1 %, against 13.68 dBm before.

The copy counts were first rounded to the nearest whole copy. After the
scaling of entry 31 segment 2 took f = 2, so bit 14 had 32 clock-gate
copies and one copy of the latch path, and the sign-off run gave a runt on
g14 at slow_cold at both decoder delays. With a driver finger of 0.37,
bit 15 had five copies and one buffer, and the delay bench gave a runt on
g15. The latch path and its buffers are now rounded up (one copy per 24
and one buffer per four clock-gate copies), and the CI run gave no runt
in the delay bench at any corner.

29 Gate wiring padded to the bit
--------------------------------

Entry 26 left every bit 0 of the extracted core late by up to 23 ps at tt
and 32 ps at slow_cold. Fitting the extracted wiring of each driver net
against the bit's weight W gave a part that does not scale: 5.2 fF on the
switch gate, 1.85 fF on the driver's middle node and 0.97 fF on its input.
Ideal capacitors to vss, added to an extracted netlist so that each net
carried bit 0's wiring times W/W0, brought the edge spread to 2.9 ps at tt
and 5.5 ps at slow_cold, with the pulse width then set by segment (190 to
208 ps at slow_cold). The segments' driver fingers were 0.281 to 0.355 of
a unit wide, and narrow fingers slow the fall more than the rise.

The pads are now drawn. Each net of bits 1 to 19, on the switch side and
on the dummy side, has a pad to vss that brings its extracted wiring to
bit 0's times the bit's weight, within 0.3 fF after four rounds of
extraction: 78 cap_cmim of 4.1 fF and more, and 31 Metal5 plates under the
vss band for the smaller ones (drawn by the layout script from the `cpad`
lines of drac_core and left out of its LVS netlist). They add about 2.5 pF,
827 fF of it on the switch gates. Each dummy net is padded to its switch
side's target, because a dummy padded to its own bit 0 left the rail
current at codes 0 and 127 5.7 % apart (0.6 to 0.9 % now). drv_final
brings out mid, mid_dummy and gate_dummy for the pads. A finger of 0.33 of
a unit (f = 2, 2, 3 and 5) kept the per-copy driver fingers within 0.312
to 0.355 of a unit for the scales of entry 22. The pads slow every chain to bit 0's speed, which cut
the pulse to 180 ps and left 12.00 dBm at slow_cold, so the switch-gate
stage leans to its pull-up (pmos 0.56, nmos 0.09 of the switch width).

With the scales of entry 22, on the extracted core, the full bench then gave edge and width spreads of
3.5 and 3.5 ps at tt, 3.6 and 3.8 at slow, 4.9 and 7.0 at slow_cold and
4.4 and 2.7 at fast (22.7 to 32.1 and 4.8 to 18.5 ps before), at 13.63,
13.19, 12.58 and 13.94 dBm. The supply at tt rose from 91.8 to 97.3 mW.

After the scaling of entry 31 the pads were sized again by the same rule
(three rounds of extraction, every net within 0.4 fF). With the new scales
a finger of 0.33 gives f = 2, 2, 2 and 6 and fingers of 0.341, 0.344, 0.396
and 0.306 of a unit, and segment 2, with the widest, gives pulses 5 to 8 ps
wider than segments 0 and 1 at slow_cold (11 to 12 ps of spread). A finger
of 0.37 (f = 2, 2, 2 and 5, 0.341 to 0.396) gave the same spread. The new
scales also moved the substrate-tie strips of the switch and driver columns
against the tie bus so that Magic cut their contacts 0.155 um from the bus
contacts (56 Cnt.b errors); the column strips now keep their contacts out
of the bus band.

30 Rail replica mismatch under the INL samples
----------------------------------------------

With the fixes of entries 28 and 29 the inl bench at tt gave 2.85 to
6.21 LSB over its eight mismatch samples, against 4.48 LSB in the sweep
without mismatch. The full-code amplitude spread by 3 % (sigma 44 mV) and
vrail by about 15 mV, and the peak INL followed vrail, smallest near
0.845 V and largest at either end, as it does across the corners. The rail's
replica was one sixteenth of a switch unit (1.31 um of lv width), whose
threshold mismatch alone moves vrail by about 10 mV. The replica is now
half a switch unit of eight fingers, fed eight times the current with its
level-shift resistor eight times lower, so the loop gain is unchanged and
0.45 mA more is drawn. The samples then gave 3.14 to 5.41 LSB, with vrail
from 0.833 to 0.874 V, because the current mirrors, resistors and
amplifier pair of drv_rail add mismatch of the same order. In the CI run
of entry 33, with the scaling of entry 31, the samples gave 2.50 to 8.19
LSB, two of them over 5.

31 Segment endpoints balanced against the bow
---------------------------------------------

The scaling gave each segment a quarter of the full-code amplitude, which
puts the segment endpoints on the endpoint line and leaves each segment's
bow whole: at tt code 112 sat 3.5 LSB above the chord from 95 to 127,
because the output compresses towards full code. The scaling step now
chooses the INL at codes 31, 63 and 95 by a small linear program that
minimises the largest INL at the endpoints and at the midpoints 16, 48, 80
and 112, taking each midpoint's bow from its chord as fixed, and scales
each segment to reach those endpoints. A linear law gives the old result,
and a bow of 3.5 LSB in the top segment leaves 2.4 LSB. ``make
linearize`` now draws and extracts the core before each pass, because the
core follows the scales. On the design of entries 28 to 30 it ran five
passes at tt (peak INL 3.92, 3.23, 2.81, 2.82 and 2.95 LSB) and froze
s0 to s3 at 0.6827, 0.6877, 0.7924 and 1.8372, with the wiring pads of
entry 29 sized again for them. Its sweep of every corner then gave 2.95,
14.03, 4.04 and 11.63 LSB at tt, slow, slow_cold and fast, with no runt and
no wrong step.

32 Rail offset at slow_cold
---------------------------

At slow_cold, where the floor loop alone regulates, the rail of the full
and sweep benches sat 9.5 to 11.5 mV above the reference rail, while the
other corners stayed within 2.7 mV. In the sweep it rose by about 10 mV in
the first 8 ns and then stayed flat to within 1 mV for 60 ns, far faster
than the loop, whose crossover is 0.2 MHz. Neither 64 % more decoupling in
drv_rail (10.1 mV), a 0.6 pF filter on the floor amplifier's divider tap
(9.85 mV) nor the floor's compensation capacitor taken to vdd in place of
vrail (16.5 mV) removed it. The preset load did: each 1 % less c_switching
lowered it by 0.7 mV, and 5.25 pF in place of rail_loop's 6.13 pF starts
the rail where it stays, 0.9 mV from the reference. The load under the
real drivers at slow_cold is therefore about 15 % below the figure of
rail_loop, whose gate drive is ideal. The bench had started the pass
device for a load that it did not see, and the loop would have taken
microseconds to pull the rail back. With the rail where it settles, the output power at
slow_cold is 12.2 dBm in place of 12.7 dBm.

33 Revision 3 in the product
----------------------------

With the changes of entries 28 to 32, revision 3 replaced the first cut in
the product. The CI run named in the README gave, on the extracted core:

==============================  ======  ======  =========  ======
Revision 3, CI run              tt      slow    slow_cold  fast
==============================  ======  ======  =========  ======
Output power, code 127 (dBm)    13.65   13.21   12.19      13.95
Drain efficiency (%)            43.4    36.4    41.0       41.3
Peak INL, sweep (LSB)           2.83    14.03   5.28       11.24
Gate width spread (ps)          5.0     5.9     11.9       2.9
Gate edge spread (ps)           4.5     3.2     5.0        6.3
Rail to settled, full (mV)      -1.5    -0.6    0.9        0.4
==============================  ======  ======  =========  ======

This is the third recorded attempt at inl_peak (after the two levers of
entry 11 on the first cut and the static replica of entry 18). It holds
tt, misses slow_cold narrowly, and leaves slow and fast 11 to 14 LSB out,
because the rho that the replica holds at tt is not the rho of slow in
dropout or of fast (entry 22). Under mismatch at tt the rail moves by
about 15 mV, and two of the eight samples exceed 5 LSB (entry 30).

``make crossed`` on the same design (outside CI) gave 14.75 dBm at 41.7 %
at ff, 85 C and 1.08 V (rail in dropout at 1.064 V), 12.65 dBm at 40.4 %
at ss, -40 C with the best-case passives, and 12.03 dBm at 38.0 % at ff,
-40 C and 1.32 V with the worst-case passives, where the rppd reference
puts vrail at 0.743 V. Every rail loop kept 83 degrees or more. The output
power at the last crossing is 0.03 dB over its limit, and the gate width
spread at ss, -40 C is 17.6 ps, as at slow_cold.

34 Output modulated at the code clock
-------------------------------------

Over whole clk_code periods the full bench of revision 3 gave 11.17 dBm at
38.1 % at slow_cold, with sidebands of -18.5 dBc at 1.75 GHz and -26.1 dBc at
2.25 GHz, while its 1.5 ns window had read 12.19 dBm. The latch devices of
drv_pre took their clock from rf_clk, and their load changed with clk_code,
so the 50 ohm source gave edges that moved at 250 MHz. The gate pulses ran
147 to 233 ps within a period, and the input capacitance of rf_clk moved
between 822 and 970 fF at tt. clk_buf, two inverters on VDD, now drives
the NOR, the pass gate and the keeper of every drv_pre, and the NAND clock
inputs stay on rf_clk. Its input capacitance is 689 to 734 fF at tt with the
wire, and it no longer follows clk_code. In steady state the pulses hold
219.5 to 220.3 ps at slow_cold and the sidebands are -64 dBc there and
-71 dBc or lower at tt and fast (throwaway analysis of full runs extended to
27.5 ns). The full bench now takes every figure over two whole periods from
22 ns and prints the sidebands, and every other bench measures each code at
the same phase of its period, code 127 included. The NAND clock inputs were
not buffered, because a delayed NAND clock would move against the
unbuffered clk_code, which falls 87.5 ps after rf_clk rises.

35 Latch window after the clock buffer
--------------------------------------

The buffer delays clk_latch by 133 to 143 ps at slow_cold and 72 to 75 ps at
fast. The latch opens that much later in the low phase, and at slow_cold
the new bit reaches the NAND 45 to 77 ps after rf_clk rises, so the code
reaches the switches one RF cycle later than before. The delay bench shows
no runt and no wrong step at either decoder delay at any corner.
The sweep at slow_cold on the buffered clock, before the change of entry
41, showed two wrong steps: the repeated words 63 to 64 and 95 to 96 moved
by -0.31 and -0.26 LSB, over the quarter-LSB limit. Doubling the latch
path's copies moved the new bit by as little, because clk_latch slowed by as
much. With the rail of entry 41 the sweep at slow_cold shows no wrong step
(63 to 64 moves by -0.03 mV), and the cause of the two steps was not
isolated further.

36 Stress on every device
-------------------------

The stress figures read only the switch stacks. Read over every sg13_lv and
sg13_hv device of the circuit (1033 lv and 41 hv devices, listed from the
simulated netlists at build time), the full and code32 benches found
XMfloor_ref of drv_rail at 3.27 V at fast, -40 C, VBIAS 3.6 V and at 3.40 V
at 85 C, over the 3.0 V hv rating. It was an hv pmos from VBIAS into the floor
node at about 0.33 V. The floor node is now fed from VDD by an lv pmos on the
bias mirror. With VBIAS up and VDD at 0, XMsink saw 3.44 V, and an hv
cascode with its gate on vcas now holds it at 1.85 V, so the operating
point is safe in either power-up order. The same reading found the NOR of
drv_pre bootstrapped above VDD: at each rising edge of clk_code its series
node floats at VDD and the gate overlap of Mnor_p1 lifts it, to 1.61 V
across Mnor_p2 at fast, -40 C, VBIAS 3.0 V with the buffered latch clock. A
1/1 um gate capacitor on that node holds it to 1.567 V at the same point,
where the worst lv device is now a dummy NAND's lower nmos. The kit's
safe-operating-area warnings agree with the figures in a design run.

37 A start-up check that could not fail
---------------------------------------

rail_start compared vrail with a second drv_rail ramped by the same
supplies, so a rail latched by swapped floor inputs read 0 %. At the end of
the ramp each loop is now judged by its own condition: its inputs agree,
its pass device is off, or it is in dropout and asking for more. vrail is
compared with an operating point solved at the final supplies before the
ramp. With the floor amplifier's inputs swapped the rail latches at
1.167 V at tt and the bench reads 68.9 %, which the planted fault
floor_inputs_swapped now checks.

38 Bench references on the circuit's supplies
---------------------------------------------

The reference rail and the cas_bias replica of the benches hung on the
sources that the supply figure sums, and drew 14.6 mW at tt. They now run
from their own copies of the supplies, and the full bench reads 83.6 mW at
tt in place of 98.2 mW on the same circuit.

39 Rail preset from a table of corners
--------------------------------------

The preset took the rail's switching load from a table keyed by the four
locked corners, so a bench at any other point of the ranges started off its
settled rail. The load is now measured on the circuit before each run: a
second ngspice process runs the same deck with vrail held for 1 ns and
returns the mean current. It must run in a second process, because the
co-simulated decoder serves one analysis and a reset loses it (entry 3).
The first version read 0.019 pF, because the pass devices keep delivering
the operating point's seed load while the rail is held, and the seed is now
added back. A 10 mohm hold present in the operating point failed it at fast,
so the hold switches in after 1 ps.

40 Rail collapse when rf_clk starts
-----------------------------------

When rf_clk started on an idle rail, vrail fell by 181 to 208 mV and did not
recover within the 40 ns burst bench, because the pass devices idled on the
bleed's 0.1 mA and needed about 0.2 V more gate drive for the switching
load, which the slow amplifiers cannot give in time. rail_keep now holds
the rail's load while rf_clk is stopped: an idle node, discharged by every
clock pulse through a small nmos and recharged through 20 kohm of rppd, turns
on a 120 um nmos in series with about 70 ohm of rppd from vrail. The burst
bench reads a droop of 6.4, 4.8, 5.6 and 6.5 mV at tt, slow, slow_cold and
fast, with no recovery time. With Mkeep at 60 um its on-resistance at ss
left the idle load 12 to 17 % under the switching load and slow_cold
drooped 8.9 mV. The idle load draws 11.6 to 12.6 mA from VDD through the
rail while rf_clk is stopped, and rf_clk must rest low when stopped. Plain
``op`` ignores ``.ic``, so the operating points that would have counted the
idle load and the preset load together are now taken from the first point
of a transient, with the idle node held low.

41 Output power at slow_cold over whole periods
-----------------------------------------------

With the buffered clock, the drain strap's 0.15 nH and the whole-period
window, slow_cold gave 11.79 dBm, under the 12 dBm row. The strap costs
0.66 dB there: the same run with its inductance at 1 pH gave 12.45 dBm.
Moving the network's shunt capacitor to the core's end of the strap, with
L_s shortened by the strap's 0.15 nH, detuned the network and gave 11.13 dBm,
so the network was left as solved. The rail at slow_cold is set by the floor
loop at 0.97 V. The floor's reference current was raised from 0.6 to 1.1 of
the amplifier's mirror, which puts the rail at 1.00 V and the output at
12.20 dBm (full bench, slow_cold, extracted core). At tt the floor stays
0.12 V below the replica loop's rail and its pass device is off. The higher
rail raises rho at slow_cold, and the sweep's peak INL there rose from 5.5
to 27.1 LSB, so slow_cold now joins slow and fast among the corners that
the control of rho must close. The same change is the third recorded
attempt at gate_width_spread, whose figure at slow_cold fell from 11.8 to
8.8 ps, because the faster switch-gate edges at the higher rail narrow the
difference between segments.

42 Rail mismatch is not what spreads the INL samples
----------------------------------------------------

The third attempt at inl_peak_mismatch took the next lever named in entry
30: every device on drv_rail's bias mirror at four times the area (W and L
doubled, so the current ratios stay) and the replica amplifier's input pair
at four times the area. The eight samples of the inl bench at tt gave 4.18
to 8.15 LSB, against 2.50 to 8.19 LSB before. Across the samples the peak
INL does not follow the rail's offset from the bench's reference rail,
which draws its own mismatch: the sample at 27.5 mV gave 4.72 LSB, and the
one at 3.3 mV gave 8.15 LSB. The rail is therefore unlikely to be the main
source, and the array and its drivers are the next suspects. The kit draws length and width mismatch once per instance whatever
its finger count (2 nm of length on 130 nm for sg13_lv), so a whole switch
or driver moves as one device, but the share of that against the threshold
mismatch was not separated. The larger mirror was not kept.

43 Cascode lift and the rail's operating point
----------------------------------------------

With the rail's load measured on the circuit (entry 39), the full bench at
fast, 85 C and VBIAS 3.6 V started vrail 14.6 mV below the reference rail,
and the settled check stopped the run. The preset lifts vcas by its mean
switching droop for the operating point (14 mV at VBIAS 3.6 V), and the
replica's hv gate at vcas moved the rail by about as much, because at that
point the replica's resistance follows vcas almost one to one. The tables
of corners had hidden this. The replica's cascode gate now takes vcas
through an rppd and cap_cmim filter of 30 ns, so it regulates against the
mean of vcas and not its ripple, and the preset solves the filter's node at
the unloaded divider voltage for the operating point only. The same run
then gave -2.0 mV, and slow_cold was unchanged (12.18 dBm, rail 1.002 V).

44 Drain strap and the frozen segment scales
--------------------------------------------

The segment scales were frozen at tt before the drain strap's inductance was
modelled. With the strap the sweep's peak INL at tt is 7.85 LSB, and the
same sweep with the strap at 1 pH gave 2.79 LSB, so the strap moves the
compression that the scales balance. The scales must be frozen again with
``make linearize``, which draws and extracts the core on every pass and
takes about 50 minutes. That was not run for this revision.

It was then run once on the design of entry 46 (reltol 1e-3, the sweep at
1.8 ns of decoder delay). Its passes at tt read 8.40, 10.18 and 8.25 LSB,
and the scales swung from 0.683, 0.688, 0.792 and 1.837 to 0.542, 0.569,
0.760 and 2.129, back to 0.715, 0.657, 0.634 and 1.994 and out again to
0.562, 0.617, 0.794 and 2.028. The update, each segment scaled by the
ratio of its wanted slope to its measured one, overshoots now that the
strap couples the segments' compression, so the loop was stopped after
three passes and the scales were left as frozen. A damped update is the
next step.

45 Crossed corners on revision 3.1
----------------------------------

``make crossed`` ran rail_loop, rail_start, burst, delay and full at the
three crossings of ``signoff/crossed/crossed.toml``, outside CI and
alongside the CI run of the same commit. Every block kept working: the rail
loops kept 83.6 degrees or more (fast_hot_low in dropout), start-up ended
within 0.054 %, the burst droop was 5.5 to 7.1 mV with no recovery time,
and the delay bench showed no runt and no wrong step at either decoder
delay. One row was missed.

==============================  ============  =============  ========
full bench                      fast_hot_low  slow_cold_bcs  fast_wcs
==============================  ============  =============  ========
Output power, code 127 (dBm)    14.16         13.40          11.76
Drain efficiency (%)            41.0          44.9           38.8
Supply power (mW)               94.0          75.3           75.0
Rail (V)                        1.064         1.010          0.743
Gate width spread (ps)          6.9           9.4            2.1
Peak sg13_lv VDS (V)            1.238         1.418          1.567
==============================  ============  =============  ========

At ff, -40 C and 1.32 V with the worst-case passives the rppd reference
sets the rail at 0.743 V and the output is 11.76 dBm, under the 12 dBm row
(12.03 dBm on revision 3 over its shorter window and without the drain
strap). The case stays listed in ``signoff/pending``. The rail follows the
rppd corner while the array's rho follows the cap corner through the
network (review findings 33 and 40), which is the subject of revision 4.

46 Simulation time over the CI budget
-------------------------------------

The CI run of 48f1318 spent 223.7 CPU-minutes in ngspice against the 150
that CI may spend. A profile of the full deck at tt over its first 6 ns
(one thread, nothing else running, ngspice's own counters) gave 1501
accepted time points and 5098 Newton iterations in 49.8 s, 91 % of it in
device evaluation, and 26 s outside it, of which 11 s is the rail
preset's second process and 3 s the operating point. The time points are set by the truncation
error, not by the maximum step: 10 ps in place of 5 ps gave no fewer.
A breakpoint-free rf_clk with the same edges saved 12 %, looser abstol and
vntol and a trtol of 10 nothing, and reltol 1e-3 in place of 1e-4 saved
18 %.

Three changes were kept. The delay bench, which repeated the full bench's
ramp at the two decoder delays, is gone: the full bench now runs with the
decoder's outputs at 1 ps and checks every step of its ramp from reset for
runts and wrong steps, and the sweep runs with them at 1.8 ns. The full
bench takes its figures over one whole clk_code period (22 to 26 ns) and
back-off measures code 127 two periods after code 63, so those benches end
at 26 and 23 ns. The benches run at reltol 1e-3, which moved the tt
sweep's peak INL from 8.369 to 8.396 LSB and, in the full bench at fast,
-40 C and VBIAS 3.6 V, the lv peak from 1.5673 to 1.5663 V and the output
power by 0.001 dB, while each run was 19 to 30 % faster. Over one period
the full bench at slow_cold gave the same output power and efficiency as
over two (12.18 dBm, 43.2 %), and its sidebands read -64.8 dBc against
-69.8 dBc. The CI run of 3b6312b spent 164 CPU-minutes on everything but
the model bench and its fault, against 223.7 before. Its output power,
stress and INL figures stayed within 0.01 dB, 1 mV and 0.03 LSB of the run
of 5f9b2b5, and the sidebands, now over one period, read -60.0 to -79.4
dBc. The budget is still missed (entry 51).

47 Decoder route held a spacing violation
-----------------------------------------

In the first run of the decoder flow the die was sized from 30 % core
utilization and ended at the outer edge of the power ring. An output pin
(bits[13], Metal3) was placed against the ring's via stacks, and the
detailed router held one Metal3 spacing violation between it and VDD from
its third to its 27th iteration, which took 207 s of the run's 5 minutes.
It ended clean, so the run did not fail. The die and core are now fixed on
the 0.48 by 0.42 um track grid with 8 um between the ring and the die
edge, the Metal1 to Metal5 tracks follow the cells' grid, and the global
route's layer adjustment is 0.3. Routing then ended clean after three
iterations and the flow took 2 minutes. The three changes went into one
run, so which of them cured it was not isolated.

48 The conductance law alone does not fit the block runs
--------------------------------------------------------

Fitted to the codes of the CI sweep of 48f1318 that are not check codes,
the law A = x (1 + rho)/(1 + rho x) missed the transistors by +9.7 % at
code 16 and -7.2 % at code 63 at tt, because code 31 gives 2.09 times the
amplitude of code 16 for 1.94 times the share, and the output compresses
harder towards full code than one rho allows. A power law of x still
missed by 6.8 %. Two parameters were added: rise, which lets a unit's
conductance grow with the share that is on, and offset, which moves the
origin. With four training codes (8, 40, 72, 120) the slow run missed code
16 by 3.10 %, because the law had no point below it but code 8. Code 24
joined the training codes, and the model bench at reltol 1e-3 then gave
0.54 % at tt (worst code 95) and 1.31 % at slow_cold (worst code 16).

49 vcas drifts with the code in the model deck
----------------------------------------------

The model deck climbs through 13 codes and holds each two clk_code periods,
so the cascode bias sees a switching droop that grows from about 2 mV at
code 8 to 14 mV at code 127. With the preset's lift at 0.003 VBIAS the first
tt run put vcas 7.5 mV above the divider at code 8 and 3.9 mV below it at
code 127. The lift is now 0.0025 VBIAS, the middle of the droop, and the
worst window reads 6.2 mV at tt, inside the 10 mV that the bench accepts.

50 Output spectrum of the test envelope
---------------------------------------

The model puts the ACPR of the 8.0 dB PAPR test envelope at -30.4 dBc at
tt and -26.4 dBc at slow_cold, against the -40 dBc of the stretch row. The
phase of the fundamental moves from -71.5 degrees at code 8 to -49.9
degrees at code 127 at tt (model bench, reltol 1e-3), and with the phase
path ideal that AM-PM alone spreads the spectrum: without it the model
gave -36 dBc at tt and -40 dBc at fast in exploratory runs. The envelope
itself has -70 dBc. The AM-AM bow (8.1 LSB of peak INL at tt without
mismatch) adds to it. Predistortion of phase and amplitude is the later
work that the specification names, so the stretch row stays unmet.

51 Cost of the model bench
--------------------------

A code reaches the switches once per clk_code period, when the drv_pre
latches open, and the output needs about 3.5 to 4 ns to settle within
0.1 % after a step. One period of hold therefore never gives a steady
whole-period window, and each code is held two periods and measured over
the second. Thirteen codes take 107 ns a corner. At reltol 1e-3 and a 10
ps maximum step the tt run took 508 CPU-seconds alone, and in the CI run of
3b6312b the four corners took 39.5 CPU-minutes. The planted fault on the
model row runs the bench again at every corner (35.3), so the model adds
75 CPU-minutes to CI, which then spent 238.9 against its 150. The eight
check codes alone need 64 ns a corner. The open levers are fewer training
codes, which the fit of entry 48 does not allow, and a cheaper path to a
steady window than the latch's one update a period.

52 Output power at the slow process above VBIAS 3.0 V
-----------------------------------------------------

The locked slow corners hold VBIAS at 3.0 V. At 3.3 and 3.6 V the full
bench on the circuit of a5c3c2e gave 11.75 and 10.65 dBm at slow and 12.04
and 11.88 dBm at slow_cold, under the 12 dBm row, and the project rows
``pout_full_slow_bias`` and ``drain_eff_full_slow_bias`` now run these
points. The replica's cascode gate sat on vcas, which follows VBIAS, and
at slow its hv part carried 0.11 V of the 0.14 V across the replica. As
VBIAS rose the loop left dropout at 85 C and lowered vrail from 1.054 to
0.977 and 0.915 V. The array itself hardly follows vcas there: with the
rail forced into dropout by a 3 um reference, slow gave 12.35 and
12.29 dBm at 3.3 and 3.6 V against 12.28 dBm at 3.0 V. At -40 C the floor
held 1.00 V and the output still fell by 0.3 dB from 3.0 to 3.6 V, with
the efficiency from 43.2 to 41.5 %, because each turn-off charges the
middle nodes from the drain up to vcas less an hv threshold.

Operating points of drv_rail and cas_bias alone, under the mean switching
load, ruled out two simpler fixes. A reference short enough to keep slow
in dropout at 3.6 V (9 um) also put tt in dropout at 1.17 V, and a replica
without its hv part held every corner between 0.85 and 0.88 V, so slow
left dropout at any VBIAS.

The replica's cascode gate now takes cascode_ref, two hv diodes fed by a
copy of the amplifier's tail current, which the bias mirror on VDD sets.
It sits at 2.03 V at tt, near vcas at VBIAS 3.0 V, and at 1.92 V at slow,
where the mirror current is lower, and moves by 4 mV over the VBIAS
range. A 12.3 um reference in place of 11.7 um holds tt at 0.860 V and
fast at 0.790 V at every VBIAS, and slow stays in dropout. An hv diode
from vcas, off in operation, holds cascode_ref at about 1.3 V while VDD
is down, so the current source sees at most 2.36 V with VBIAS at 3.6 V.
The floor tap was raised from 1/2.2 to 1/2.24 of vrail, which sets
slow_cold at 1.027 V and leaves the floor about 20 mV under the main loop
at fast (entry 53 widens its pass device). The full bench on the circuit of 2fcb315 then gave the figures
below (signoff sim, one run each).

===========================  =========  =========  ==============  ==============  =====  =====
full bench                   slow 3.3   slow 3.6   slow_cold 3.0   slow_cold 3.6   tt     fast
===========================  =========  =========  ==============  ==============  =====  =====
Output power (dBm)           12.32      12.25      12.40           12.14           13.11  13.71
Drain efficiency (%)         34.2       32.7       42.4            40.3            44.7   43.0
vrail (V)                    1.053      1.053      1.026           1.024           0.859  0.790
===========================  =========  =========  ==============  ==============  =====  =====

At fast, 85 C and VBIAS 3.6 V the rail is now in dropout at 1.271 V, as
it was at 3.0 V, in place of 1.048 V, and the full bench there gave
16.3 dBm at 144.5 mW with peaks of 1.547 V (lv) and 2.047 V (hv).
rail_loop gave 89.1, 85.9 and 104.1 degrees at tt, fast and slow_cold,
with slow in dropout.

53 Floor loop gain at the higher floor
--------------------------------------

With the floor of entry 52 the floor's pass device (1000 um) had about
55 mV across it at slow_cold, in triode, and the floor loop kept 12.1 dB
of gain at low frequency with a 46 kHz crossover (rail_loop, CI run of
5570c28), against 25.6 dB and 100 kHz with the 1.00 V floor (rail_loop on
the netlists of a5c3c2e). At ss,
-40 C and 1.08 V with the best-case passives it kept 3.9 dB, and there
rail_keep's idle load (14.9 mA against 12.6 mA of switching load) left
the idle rail 5 mV under the running one, so the burst bench read a
droop of 10.35 mV against its 10 mV row (``make crossed`` on 2fcb315). The
floor's pass device is now 2000 um, equal to the main one. On a copy
with that netlist rail_loop gave 24.7 dB and 93.0 degrees at slow_cold
and 21.0 dB and 94.8 degrees at that crossing, and the burst bench 5.90
and 5.94 mV. The CI run of e25ebdb gave the same at slow_cold, with the
rail at 1.030 V and 12.43 dBm, and rail_start there ended 0.61 % from the
operating point at the final supplies, against 0.000 % before, inside its
2 % row. The floor amplifier's inputs then differ by 2.8 mV, and the cause
of the 6 mV between the end of the ramp and the operating point was not
isolated.

The other crossed benches of the same ``make crossed`` run, on 2fcb315,
met every row but the INL, which is open at every corner: 14.16 dBm at
40.9 % at ff, 85 C and 1.08 V (rail in dropout at 1.064 V), 13.68 dBm at
44.9 % at ss, -40 C with the best-case passives (rail 1.032 V), and
12.39 dBm at 41.9 % at ff, -40 C and 1.32 V with the worst-case passives,
where the rail now sits at 0.758 V in place of 0.743 V, so the miss of
entry 45 is gone. Those runs were not repeated with the wider pass
device, which conducts only where the floor sets the rail.

54 Latch window after the clock buffer, still open
--------------------------------------------------

The sweep's count of RF cycles whose switch word is neither code's
(``wrong_words``) gives 4 at slow and at slow_cold, in the CI run of
3883371 too: the cycles at 11.2, 27.2, 43.2 and 59.2 ns, in the steps 15 to
16, 47 to 48, 79 to 80 and 111 to 112, have 0, 31, 62 and 93 units on. A
copy of the sweep deck with the code stepping between 111 and 112 and the
latch nodes recorded shows why at slow_cold. clk_latch falls 137 ps after
rf_clk, enable rises 59 ps later, latch_n crosses 302 to 309 ps after
rf_clk fell and the clock gates' input 368 to 386 ps after it, 53 to 71 ps
after rf_clk rose again. The latch then stays open for as long again, and
it also opens for about 60 ps when clk_code falls while clk_latch is still
low. A bit turning off stops on time and a bit turning on misses a cycle.
From rf_clk falling to the clock gates' input there are about 300 ps at
slow_cold, and any window needs four gate delays of 55 to 95 ps each there.

Four windows were run on that deck, the first two at slow_cold and fast
and the last two at all four corners, and the last also through signoff
sim on the sweep and full benches with its netlists (not committed). None
is kept:

- One NAND of clk_n, a local inverter of rf_clk, and clk_latch, with the
  latch a clocked inverter onto the clock gates' input. At slow_cold
  clk_latch falls 70 ps after clk_n rises, and no bit passed.
- en from clk_latch through two or three gates and window_n, the NAND of
  clk_n and en. en rose after clk_n at slow_cold, and the window shut 2 to
  140 ps after rf_clk rose.
- The pmos side on en_n and a second local inverter, the nmos side on
  clk_n and en. It shut in time at slow_cold, but clk_n, whose pmos is six
  times its nmos so that it rises early in the slow fall of rf_clk, falls
  late, and the pmos side opened for up to 25 ps before rf_clk fell at tt
  and fast.
- window_n as above with en from a NAND of clk_latch and clk_code and an
  inverter, and clk_buf's input nmos and output pmos widened to 15 and
  66 um (input pmos 30 um) so that clk_latch rises sooner. The sweep gave
  0 wrong words at all four corners, with the bit at the clock gates 13 ps
  before rf_clk rose at slow_cold and the window shut within 4 ps of that
  rise, and the full bench 12.23 dBm and -50.7 dBc at slow. A 0 bit left
  the nodes under the nmos side's data gate floating, and Mpass_n1 saw
  1.74 V at tt. With gate capacitors to vss on those nodes, which sit in
  depletion there, clk_n falling still pulled them to -0.39 V while
  window_n rising lifted latch_n to 1.57 V, and Mpass_n1 saw 1.84 V at
  fast, over the 1.6 V row. The data gate moved to vss held the worst
  device to 1.58 V (a dummy NAND) but gave 6 cut pulses at slow_cold, and
  capacitors to vdd with a keeper five times stronger gave 1.59 V but 12
  wrong words at slow and at slow_cold.

That latch is shut while rf_clk rests low, so the benches' operating
point had no unique state for it and solved it between the rails, where
neither clock gate switched and the rail's preset found no switching load.
Every latch then had to start at bit 0 from an initial condition.

55 Output power at the fast process with 1.08 V supplies
--------------------------------------------------------

The locked fast corner holds both supplies at 1.32 V. With both at 1.08 V,
at the fast process and -40 C, the full bench on 5c07e27 gave 12.06, 11.83
and 11.52 dBm at VBIAS 3.0, 3.3 and 3.6 V, and the project rows
``pout_full_fast_low_supply`` and ``drain_eff_full_fast_low_supply`` now
run these points. The replica loop held the rail at 0.777 to 0.775 V, so
the switches conducted about as at tt and the output followed the drain
supply. At that fixed rail the array loses output as vcas rises. At VBIAS
3.6 V each turn-on found the largest switch's middle node at 1.42 V
against 1.13 V at 3.0 V, with the drain still at 1.2 V, and the
efficiency fell from 42.6 to 37.8 %. The floor sat 35 mV under the rail
there.

Three changes were run with signoff sim on the full and sweep benches:

- Rref at 11.0 um in place of 12.3 um, which raises the replica loop's
  target at every corner. The rail at fast and 1.08 V rose to 0.814 V and
  the output at VBIAS 3.6 V to 12.32 dBm, and the fast sweep gave 5.60
  LSB, but the tt sweep gave 23.7 LSB against 8.6.
- A floor_base node at vbias/32 from a divider of its own under the
  floor's PMOS diode, with the tap at 1/1.84 so that slow_cold kept
  1.030 V. The full bench gave 12.50, 12.56 and 12.51 dBm at fast and
  1.08 V, and the tt and slow_cold sweeps kept 8.59 and 31.68 LSB. The
  diode still took its current from the bias mirror on VDD, so the floor
  rose by a further 33 mV at 1.32 V. The fast corner's rail went to
  0.863 V and its sweep gave 16.0 LSB.
- The floor fed from VBIAS alone, described below, which is kept.

Rref at 10.65 um, which by interpolation puts the fast corner's rail near
0.836 V, gave 8.46 LSB in the fast sweep. The fast corner's rail must
therefore stay near 0.82 V, and the floor must not follow VDD.

Mfloor_ref is gone. Mfloor_diode, with its gate and drain on floor_base, now
sits in one string of 51 equal rppd units from VBIAS, 50 above the floor
node and one below floor_base, and carries about 18 uA at 3.0 V. The tap is
1/1.97. The floor no longer follows VDD. From VBIAS 3.0 to 3.6 V it lifts
the rail by 31 mV at the fast process, -40 C and 1.08 V, where it now sets
the rail. It stays at 1.030 V at slow_cold at VBIAS 3.0 V and about 50 mV
under the replica loop at tt. Operating points of drv_rail and cas_bias
under the mean switching load, with VBIAS at 3.6 V and VDD at 0 and with VDD
at 1.32 V and VBIAS at 0, kept every drain-source, gate-source and
gate-drain voltage of drv_rail within its rating at tt, ss and ff, -40 and
85 C. The feed is rppd, so no device spans VBIAS to the floor node, where
entry 36 found an hv pmos over its rating.

The table below compares the runs on the circuit of c6f6d01 with those on
5c07e27 (signoff sim, one run each). The INL and rail-loop figures of
5c07e27 are those of the CI run of 3883371, which has the same netlists.

==============================================  =========  =========
Figure                                          5c07e27    c6f6d01
==============================================  =========  =========
Output power, fast, 1.08 V, VBIAS 3.0 V (dBm)   12.06      12.22
Output power, fast, 1.08 V, VBIAS 3.3 V (dBm)   11.83      12.35
Output power, fast, 1.08 V, VBIAS 3.6 V (dBm)   11.52      12.34
Drain efficiency, same, VBIAS 3.6 V (%)         37.8       41.0
Rail, same, VBIAS 3.6 V (V)                     0.775      0.815
Output power, fast corner (dBm)                 13.71      14.30
Rail at the fast corner (V)                     0.790      0.820
Peak INL, sweep, tt (LSB)                       8.6        8.59
Peak INL, sweep, slow_cold (LSB)                31.8       31.81
Peak INL, sweep, fast (LSB)                     6.5        5.43
Rail loop at fast, phase margin (degrees)       85.9       88.1
==============================================  =========  =========

At fast the floor loop now sets the rail, with its crossover at 682 kHz.
rail_start, rail_loop and burst met their rows at all four corners, and
the planted fault with the floor amplifier's inputs swapped still failed
rail_startup. The CI run of c6f6d01 repeated these figures and gave 4.51
to 9.04 LSB over the inl bench's eight mismatch samples at tt, against
4.42 to 8.90 in that of 3883371.

``make crossings`` runs the full bench at both ends of the drain supply,
the temperature and VBIAS with tt, ss and ff transistors, each with its
corner's passives. On the netlists of c6f6d01 it gave the output powers
below, in dBm. The efficiency was 32.7 % or more at every crossing.

=======  ======  ==========  ==========  =========  =========
Process  Supply  -40 C, 3.0  -40 C, 3.6  85 C, 3.0  85 C, 3.6
=======  ======  ==========  ==========  =========  =========
tt       1.08 V  12.78       12.77       13.46      13.45
tt       1.32 V  14.65       14.65       15.07      15.08
ss       1.08 V  12.43       12.44       12.29      12.25
ss       1.32 V  14.43       14.43       13.79      13.71
ff       1.08 V  12.22       12.34       14.16      14.14
ff       1.32 V  14.15       14.30       16.24      16.33
=======  ======  ==========  ==========  =========  =========

The VBIAS columns are in volts. The supply power, whose row holds at tt
alone, read over 100 mW at six of these crossings, up to 144.6 mW at ff,
85 C and 1.32 V.
