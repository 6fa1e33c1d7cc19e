Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan, working by reading and calculation. A second
review of the plan added three cases (14 to 16). The table below gives each
finding with its failing case, its severity, the fix or the reason for none,
and the run or test that covers it. A row marked pending names its entry in
``signoff/pending``.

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
       6 LSB at tt (code 112), +16 LSB at fast and -12 LSB at slow, because
       the on-resistance moves across corners while full-code amplitude is
       pinned.
     - Serious
     - The scaling script reports the tt-frozen INL at slow and fast. The
       two levers (R_L/R_on and the current-limited share) are compared on
       transistors in the design notes.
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
     - ``full`` and ``code32`` from reset, decoder bench pending
   * - 4
     - Decoder clock-to-Q plus buffer (0.45 ns slow) lands inside the
       110 to 350 ps NAND window and truncates pulses.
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
     - 320 to 360 devices and extra stress points put CI at about
       48 minutes on 8 cores.
     - Serious
     - Shorter benches, measured rate, wall time recorded in the README.
       Each code must be held a whole clk_code period (4 ns), so the sweep
       runs 67 ns, not 53 ns.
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
     - Drivers scale with their switch, and above 16 units the whole chain
       scales. The remaining spread of 27 ps at tt is not yet padded out.
     - pending ``driver_delay``
   * - 13
     - The model's VDB_MAX of 1.6 V for sg13_hv contradicts the 12 V
       junction breakdown of the process.
     - Minor
     - Rows judge drain-source voltage.
     - ``vds_*`` rows
   * - 14
     - Bits that arrive at an rf_clk rise, with the latch transparent in
       every rf_clk-low phase, cut a pulse already begun or split a carry.
     - Serious
     - The drv_pre latch opens only while both rf_clk and clk_code are low,
       two nanoseconds after the decoder launches, and closes before the
       NAND opens. clk_code must change while rf_clk is high.
     - ``runt_pulses`` on ``sweep`` at every corner, and a decoder delay of 1 ps
       and 1.8 ns run once at tt (design notes, entry 10)
   * - 15
     - Code 112 misses 5 LSB even with perfect segment endpoints when the
       array works as a conductance, and a lower R_on makes it worse.
     - Serious
     - Not fixed. On transistors the bow within segment 3 gives 3.5 LSB at
       tt, but the stack resistance spans 1.2 to 4.3 ohm across corners and
       both levers of the plan leave 10 to 19 LSB away from tt.
     - ``sweep`` (``inl_peak``), pending
   * - 16
     - A 22 ns run ends long before vcas settles (1.8 us), so lv stress
       reads about 30 mV low.
     - Serious
     - vcas is preset by the charge that switching draws, and the bench
       fails if its mean over the last cycles is more than 10 mV from an
       unloaded replica of the divider.
     - project rows ``vcas_settled_full`` and ``vcas_settled_code32``
