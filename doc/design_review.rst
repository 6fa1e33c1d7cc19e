Design review
=============

The plan was reviewed before design work from the requirements and the
plan alone, by reading and calculation. A second
review of the plan added three cases, and the first transistor-level cut and
revision 3 of the plan were reviewed in turn (findings 14 to 28), and then
revision 3 as built (findings 29 to 40). Each table
gives the failing case, its severity, the fix or the reason for none, and the
run or test that covers it. A row marked pending names its entry in
``signoff/pending``.

1 Review of the plan
--------------------

The first review found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Segment scaling frozen at tt with resistive switches leaves about
       6 LSB at tt (code 112), +16 LSB at fast and -12 LSB at slow,
       because the on-resistance moves across corners while full-code
       amplitude is pinned.
     - Serious
     - The scaling script reports the tt-frozen INL at slow and fast. The
       two levers (R_L/R_on and the current-limited share) are compared
       on transistors in the design notes.
     - ``sweep`` at every corner (``inl_peak``), ``boxtone.scaling
       --report``, pending while unmet
   * - 2
     - At 1.32 V, VBIAS 3.0 V, ff, -40 C a divider ratio of 0.57 puts
       3.03 to 3.21 V across the hv.
     - Serious
     - Ratio 0.65 (rppd 13 of 20 units), 37.5 % on-time, stress judged at
       both ends of VBIAS and temperature.
     - ``full`` and ``code32`` at fast with temp -40/85 and vbias 3.0/3.6
   * - 3
     - A step from code 0 to 127 starts with no current in L_dc, so the
       first drain peak reaches 4.36 V at ff.
     - Serious
     - The decoder moves at most 32 codes per clk_code period. Stress
       benches start from reset and take the peak over the whole run.
     - ``full`` and ``code32`` from reset, ``decoder_tb``
       (``decoder_bench``) and its planted fault ``ramp_limit_33``
   * - 4
     - Decoder clock-to-Q plus buffer (0.45 ns slow) lands inside the 110
       to 350 ps NAND window and truncates pulses.
     - Serious
     - A latch in drv_pre holds each bit while the NAND is open.
     - ``runt_pulses`` project row on ``sweep``
   * - 5
     - Switch loss 3.5 R_on/R_L, L_dc 14 % and series branch 10 % give
       13.1 dBm at slow, not 14.1 dBm.
     - Serious
     - New design point (37.5 % on-time, q 1.21, R_L 27 ohm) and a stack
       characterization bench. The network was re-solved with the array.
     - ``full`` at slow and slow_cold (``pout_full``), ``stack`` bench
   * - 6
     - While the hv conducts it adds about 5.3 pF at the drain, over C_s,
       and zero-voltage switching is lost.
     - Serious
     - C_s raised to 4.8 pF, stack charge measured from its charge curve
       (2.2 to 2.9 pF charge-equivalent to 3.5 V) and kept under 0.8 C_s.
     - ``stack`` bench (``c_eff_pf``), ``full`` (``drain_eff_full``)
   * - 7
     - Codes 31/32, 63/64 and 95/96 share a switch word, and a nine-code
       sweep crosses no carry, so wrong steps read zero.
     - Serious
     - The sweep visits 16 codes across every carry, and a wrong step is
       judged against the decoded switch words.
     - ``sweep`` (``function_typical``, ``function_corners``),
       ``tests/test_measure.py``
   * - 8
     - 320 to 360 devices and extra stress points put CI at about 48
       minutes on 8 cores.
     - Serious
     - Shorter benches, measured rate, wall time recorded in the README.
       Each code must be held a whole clk_code period (4 ns), so the
       sweep runs 67 ns, not 53 ns.
     - CI wall time in the README
   * - 9
     - 40 pF of decoupling gives 0.2 to 0.28 V of vcas ripple.
     - Minor
     - 127 pF of cap_cmim, and ``full`` prints ``vcas_ripple_mv``.
     - ``full``
   * - 10
     - The stress budget left out the hv body effect.
     - Minor
     - Body effect is in the budget, and the benches simulate it.
     - ``full``, ``code32``
   * - 11
     - The drain-supply line misread 55 mW at 65 %.
     - Minor
     - Drain DC power is measured directly.
     - ``full`` (``drain_eff_pct``)
   * - 12
     - Four fan-out-4 stages cannot give equal delay from 4 fF to 0.9 pF.
     - Minor
     - Drivers scale with their switch, and above 16 units the whole
       chain scales. The spread left at tt is not yet removed, and
       ``full`` prints it.
     - pending ``driver_delay``
   * - 13
     - The model's VDB_MAX of 1.6 V for sg13_hv contradicts the 12 V
       junction breakdown of the process.
     - Minor
     - Rows judge drain-source voltage.
     - ``vds_*`` rows

2 Second review of the plan
---------------------------

The second review added the three cases below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Bits that arrive at an rf_clk rise, with the latch transparent in
       every rf_clk-low phase, cut a pulse already begun or split a
       carry.
     - Serious
     - The drv_pre latch opens only while both clk_latch, rf_clk delayed
       by clk_buf, and clk_code are low, two nanoseconds after the
       decoder launches. clk_code must change while rf_clk is high. At
       slow and slow_cold it closes after the NAND opens (finding 42).
     - ``runt_pulses``, ``wrong_words`` and ``function_*`` on ``sweep`` at
       1.8 ns of decoder delay, ``ramp_runt_pulses`` and
       ``ramp_wrong_steps`` on ``full`` at 1 ps, at every corner,
       pending
   * - 2
     - Code 112 misses 5 LSB even with perfect segment endpoints when the
       array works as a conductance, and a lower R_on makes it worse.
     - Serious
     - Not fixed. On transistors the bow within segment 3 gives 3.5 LSB
       at tt, but the stack resistance spans 1.2 to 4.3 ohm across
       corners and both levers of the plan leave 10 to 19 LSB away from
       tt.
     - ``sweep`` (``inl_peak``), pending
   * - 3
     - A 22 ns run ends long before vcas settles (1.8 us), so lv stress
       reads about 30 mV low.
     - Serious
     - vcas is preset by the charge that switching draws, and the bench
       fails if its mean over the last cycles is more than 10 mV from an
       unloaded replica of the divider.
     - project rows ``vcas_settled_full`` and ``vcas_settled_code32``

3 Review of the first cut and of revision 3
-------------------------------------------

The first cut's netlists, sign-off figures and waveforms were read at every
corner, and revision 3 of the plan was reviewed by reading and calculation.
Revision 3 is now the product, with its rail floor, split dummies, drawn
and padded core, scaled latch path and balanced segment endpoints (design
notes, entries 18 to 32). Figures are those of the CI run named in the
README, on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - rho is 1.49 at tt, 0.46 at slow, 0.65 at slow_cold and 3.11 at
       fast, so the tt-frozen scaling leaves 14 to 19 LSB.
     - Serious
     - Partly fixed. drv_rail holds a replica's on-resistance with a
       floor for slow_cold, and the scaling balances each segment's bow:
       2.8, 14.0, 5.3 and 11.2 LSB at tt, slow, slow_cold and fast,
       because slow reaches rho 2.50 in dropout against 1.49 at tt.
     - ``sweep`` at every corner (``inl_peak``), pending
   * - 15
     - The smallest gate pulse is 36 ps narrower than the largest at tt,
       because chains are clamped to minimum sizes and every gate carries
       8 fF of wire.
     - Serious
     - Fixed at tt, slow and fast. Unit-chain drivers of single-finger
       copies, and wiring pads that bring every driver net to bit 0's
       wiring times the bit's weight: edge spread 3.2 to 6.3 ps, width
       spread 2.9 to 5.9 ps, and 11.9 ps of width at slow_cold, where
       segments with wider driver fingers give wider pulses.
     - ``full`` (``gate_width_spread``, ``gate_edge_spread``), pending at
       slow_cold
   * - 16
     - Output power at slow is 11.1 dBm, limited by the lv drive.
     - Serious
     - Fixed. 12.2 to 13.9 dBm at every corner on the extracted core.
     - ``full`` at every corner (``pout_full``)
   * - 17
     - R_L' set by C_m follows cap_cmim and moves rho by about 22 %
       against an rppd reference.
     - Serious
     - Fixed. A shunt L_m sets R_L' at 15 ohm.
     - ``full`` (``pout_full``, ``drain_eff_full``)
   * - 18
     - The stress rows pass by 10 mV (lv) and 56 mV (hv), because the
       off-state middle node follows VBIAS and the hv threshold.
     - Serious
     - Fixed. The divider has an hv diode in its lower leg; peaks of
       1.536 V (lv) and 2.036 V (hv) at full code.
     - ``vds_*`` rows on ``full`` and ``code32``
   * - 19
     - One fault run took 14 of 21 CI minutes, and the model, extraction
       and faults would put CI past 120 minutes on two cores.
     - Serious
     - Mismatch samples run on the nine-code ``inl`` bench. The CPU time
       of CI is recorded in the README.
     - ``inl`` (``inl_peak_mismatch``), README
   * - 20
     - The drain rings down only to 0.7 to 0.8 V before turn-on.
     - Minor
     - Fixed with the revision-3 network and its larger stack, which
       turned on at 0.95 to 1.10 V at fast.
     - ``full`` (``drain_eff_full``)
   * - 21
     - The decoder's minimum and maximum output delay were simulated once
       at tt outside CI.
     - Minor
     - Fixed. The full bench steps the code from reset at 1 ps of
       decoder delay and the sweep at 1.8 ns, which bracket the routed
       decoder's 0.32 to 0.87 ns, and the decoder flow holds every output
       inside that window.
     - ``ramp_runt_pulses`` and ``ramp_wrong_steps`` on ``full``,
       ``runt_pulses`` and ``function_*`` on ``sweep``, at every corner,
       and ``decoder_setup_*`` and ``decoder_hold_*``
   * - 22
     - The rail's load steps from nothing at code 0 to about 7 mA, which
       a slow amplifier cannot follow.
     - Serious
     - Fixed. Dummies split into a plain half and a half whose drain is
       refilled to vdd, padded like their switch side, draw the switch
       gate's charge within 1 %. The sweep's rail means lie within 2.6 mV
       of the settled rail at every corner.
     - ``vrail_settled_sweep``
   * - 23
     - slow cannot reach rho 1.0, so the target is slow's own rho in
       dropout.
     - Serious
     - Open. On the extracted unit slow reaches 2.50 in dropout and the
       replica holds tt at 1.49.
     - ``sweep`` (``inl_peak``), pending
   * - 24
     - Supply power recomputes to 99 to 105 mW at tt.
     - Serious
     - Fixed. A pass device from VDD and a replica of half a switch unit:
       98.2 mW at tt on the extracted core.
     - ``full`` at tt (``supply_power_full``)
   * - 25
     - Mismatch, four-corner sweeps, model runs and four faults reach 190
       to 410 CPU-minutes.
     - Serious
     - The benches keep trtol at 7 under XSPICE and integrate
       trapezoidally, 2.1 to 2.4 times faster at the same figures (design
       notes, entry 24). The delay bench is folded into full and sweep,
       full takes one code period and the benches run at reltol 1e-3
       (entry 46). Open: the model bench and its planted fault need two
       code periods a code (entry 51), and CI stays over 150 CPU-minutes.
     - README, pending ``ci_cpu_budget``
   * - 26
     - Off-core decoupling is fed through a route that a C-only
       extraction never sees.
     - Minor
     - Fixed. 101 pF on vrail and 30 pF on vcas are drawn inside
       drac_core.
     - ``signoff/drac_core.toml`` (extraction), every bench
   * - 27
     - The divider node follows VBIAS less the hv gate-source voltage.
     - Minor
     - Fixed. The divider's lower leg holds an hv diode.
     - ``vds_*`` rows
   * - 28
     - Units at codes 16 to 32 carry 1.7 times the full-code current per
       unit.
     - Minor
     - Not checked on the regulated design. A DC sweep of the whole array
       at each corner's rail puts its knee between 0.24 and 0.27 A,
       against a full-code peak of 0.18 A, so 1.7 times that current per
       unit would current-limit; the transient check at codes 16 to 32
       was not run.
     - not covered

4 Review of revision 3 as built
-------------------------------

Revision 3 as landed was read from its netlists, bench decks and
measurement code, with single runs at single corners where a doubt
needed a figure (findings 29 to 40). The repairs below are revision 3.1.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - XMfloor_ref in drv_rail, an hv pmos from VBIAS to the floor node at
       about 0.33 V, carries 3.27 V at fast, -40 C, VBIAS 3.6 V and
       3.40 V at 85 C, over the 3.0 V rating, and no row saw it because
       the stress figures read only the switch stacks.
     - Serious
     - Fixed. The floor node is fed from VDD by an lv pmos on the bias
       mirror. Stress is read over every lv and hv device of the circuit
       (1035 and 41, listed from the simulated netlists), with the worst
       device named. The same reading found the NOR of drv_pre
       bootstrapped to 1.61 V across Mnor_p2, now held by a gate
       capacitor on its series node.
     - ``vds_*`` rows on ``full`` and ``code32`` at fast, both
       temperatures and both ends of VBIAS
   * - 30
     - rf_clk reaches the 20 drv_pre cells through the source's 50 ohms,
       and the latch devices load it differently while clk_code is high
       and low. At slow_cold the gate pulses run 147 to 233 ps within a
       code period, and over whole periods the output is 11.17 dBm with
       sidebands of -18.5 dBc, while the 1.5 ns window read 12.19 dBm.
     - Serious
     - Fixed. clk_buf drives the latch controls, so rf_clk carries
       only loads that do not follow clk_code. full takes every figure over
       a whole code period and prints the sidebands, and the floor's
       reference current was raised to hold slow_cold's output at 12.2 dBm
       over whole periods.
     - ``full`` at every corner over a whole code period
       (``pout_full``, ``sideband_full``), ``full`` and ``sweep`` at
       either decoder delay
   * - 31
     - rail_start compared vrail with a second drv_rail ramped by the same
       supplies, so a rail latched by swapped floor inputs read 0 %.
     - Serious
     - Fixed. rail_start judges each loop by its own condition (inputs
       agreeing, pass device off, or dropout) and vrail against an
       operating point solved at the final supplies. With swapped floor
       inputs it reads 68.9 %.
     - ``rail_start`` at every corner (``rail_startup``), planted fault
       ``floor_inputs_swapped``
   * - 32
     - Starting rf_clk on an idle rail drops vrail from 0.863 to 0.612 V,
       and it recovers within 10 mV only after 1.3 us.
     - Serious
     - Fixed. rail_keep holds the rail's load while rf_clk is stopped,
       and the burst bench reads a droop of 4.8 to 6.5 mV with no recovery
       time. The idle load draws about 12 mA, and rf_clk must rest low.
     - ``burst`` at every corner (``rail_burst_droop``, ``rail_burst_recovery``)
   * - 33
     - The rail's replica regulates DC resistance while rho follows the
       pulse shape and the cap corner, so rho is not held across corners.
     - Serious
     - Open. A control of rho that sees what the array sees is the
       subject of revision 4, after the specification stands.
     - ``sweep`` at every corner (``inl_peak``), pending
   * - 34
     - The drain strap to the off-core network was modelled as 30 fF
       alone.
     - Minor
     - Fixed. 0.15 nH and 0.05 ohm stand between two halves of its
       capacitance in boxtone. It costs 0.66 dB at slow_cold and moves the
       tt sweep's INL from 2.8 to 7.9 LSB until the scales are frozen
       again (design notes, entry 44).
     - ``full`` and ``code32`` (``vds_*``, ``pout_full``)
   * - 35
     - The inl bench held code 127 for 2 ns and measured it at another
       phase than the other codes (3.03 against 2.84 LSB at tt).
     - Minor
     - Fixed. Every code of inl and sweep, and every step of full's ramp, is held a whole number of code
       periods and measured at the same phase, code 127 included, and the
       measurement fails otherwise.
     - ``inl`` (``inl_peak_mismatch``), ``sweep``
   * - 36
     - With VBIAS up and VDD at 0, XMsink sees 3.44 V and XMfloor_ref
       3.60 V.
     - Minor
     - Fixed. An hv cascode on vcas guards XMsink, and with VBIAS up and
       VDD at 0 no device exceeds 2.56 V, so the operating point is safe
       in either power-up order (a fast VBIAS ramp is finding 43).
     - not covered by a row
   * - 37
     - rail_loop loads the rail from a copy of the core driven by ideal
       gates, which draws about 15 % more than the real drivers at
       slow_cold.
     - Minor
     - None. The margin is 86 to 90 degrees, and a 15 % lighter load moves
       the loop's output pole by as much.
     - ``rail_loop`` at every corner (``rail_stability``)
   * - 38
     - The rail preset took its load from a table keyed to the four locked
       corners, so a bench elsewhere in the ranges started off its settled
       rail and stopped.
     - Minor
     - Fixed. The switching load is measured on the circuit before every
       run, with the rail held for 1 ns in a second ngspice process, and
       the replica's cascode gate does not take vcas, so the cascode
       preset does not move the rail (design notes, entries 43 and 52).
     - every whole-circuit bench, ``make crossed``
   * - 39
     - The supply figure summed the bench's sources, which also fed the
       reference rail and the cas_bias replica (14.6 mW at tt).
     - Serious
     - Fixed. The references run from their own copies of the supplies.
       The full bench reads 83.6 mW at tt on the circuit that read
       98.2 mW.
     - ``full`` at tt (``supply_power_full``)
   * - 40
     - The series C_0 of the network (about 55 ohms against R_L' of 15
       ohms) makes rho follow the cap corner, +34.7 % at wcs and -9.5 % at
       bcs at tt.
     - Serious
     - Open. A network whose series branch carries a small reactance is
       the subject of revision 4, after the specification stands.
     - ``sweep`` at every corner with its cap corner (``inl_peak``),
       pending

5 Findings after revision 3.1
-----------------------------

The cases below were found after revision 3.1 landed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 41
     - At slow with VBIAS above 3.0 V the output fell to 10.65 dBm,
       because the rail replica's cascode gate followed vcas.
     - Serious
     - Fixed. Two hv diodes bias the replica's cascode, and the floor
       rises to 1.03 V.
     - ``pout_full_slow_bias``
   * - 42
     - Behind clk_buf the latch opens late in the rf_clk low phase and
       stays open after rf_clk rises, giving one wrong RF cycle per mixed
       step at slow.
     - Serious
     - Open (design notes, entry 54).
     - ``wrong_words`` on ``sweep``, pending
   * - 43
     - A fast VBIAS ramp at the fast process puts over 3.0 V across
       drv_rail's XMcascode_sink: vcas lags on its decoupling while ptail
       follows VBIAS.
     - Serious
     - Open. VBIAS must not be switched on abruptly.
     - not covered by a row
   * - 44
     - At ff, -40 C and 1.08 V the output fell to 11.52 dBm at VBIAS
       3.6 V, as the array lost output with rising vcas at a fixed rail.
     - Serious
     - Fixed. The floor hangs from VBIAS.
     - ``pout_full_fast_low_supply``
   * - 45
     - With VDD above VDD_PA the rail is set lower, and the full-code
       output falls under 12 dBm at the low end of the drain supply.
     - Minor
     - Datasheet section 3 ties VDD to VDD_PA.
     - not covered by a row
