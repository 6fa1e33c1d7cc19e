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
