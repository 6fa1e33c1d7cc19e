# Boxtone

Boxtone is a polar digital-to-RF-amplitude converter (DRAC) on IHP SG13G2, the
amplitude path of a handset polar transmitter. A 7-bit code sets the envelope
of a 2.0 GHz class-E output into 50 ohms. The code gates the RF clock into 20
cascoded switches (sg13_lv under sg13_hv) in four thermometer segments of five
binary bits, and the switches share one class-E network. The switch-gate
stage runs from a rail regulated on the die (drv_rail), which holds the
on-resistance of a replica switch and has a floor for the slow, cold
corner, so the array keeps its drive against the load across corners.
Piecewise AM-AM linearization sizes each segment at the typical corner.
The switches, their final drivers and the local decoupling form drac_core,
which is drawn by a Magic script and simulated from its extraction.

```
 code[6:0] --> seg_decoder --> bit[19:0] --> 20 x drv_pre --> drac_core ----------------> drain --+-- L_dc --- VDD_PA (1.2 V)
 clk_code      (SV, 250 MHz,                 (latch, NAND,    (drawn: 20 x drv_final,              +-- C_s
 rst_n          ramp limit)                   inverter)        20 x cascode_sw, wiring pads,       +-- L_s + C_0 --+-- rf_out (50 ohm)
                                              ^   ^   ^        vrail and vcas decoupling)                           +-- L_m
 rf_clk (2.0 GHz, 37.5 % high) --+------------+   |   |  NAND clock     ^          ^
                                 +--> clk_buf ----+   |  latch clock    |          |
 clk_code (250 MHz) ----------------------------------+                 |          |
 VDD, VBIAS --> drv_rail (replica, amplifier, pmos pass, floor) --------+ vrail    |
 rf_clk, VDD --> rail_keep (holds the rail's load while rf_clk is stopped) -> vrail|
 VBIAS (3.3 V) --> cas_bias (rppd divider with hv diode) -------------------------> vcas
```

## Results

The table below gives the figures of the CI run of 2026-12-20 on commit
b6cbb4c (`.ci/run` in a fresh clone), which ended SIGNOFF OPEN. Every
figure comes from that run, with drac_core taken from its extraction
(capacitance only) and the other blocks (drv_pre, drv_rail, cas_bias,
classe_net) from their schematics. Stress is the peak over the whole run at
the fast process, the worst of temperature -40 and 85 C and VBIAS 3.0 and
3.6 V. Open rows are marked with their limit in bold.

| Parameter                                  | tt    | slow  | slow_cold | fast  | Limit     |
|--------------------------------------------|-------|-------|-----------|-------|-----------|
| Output power, code 127 (dBm)               | 13.6 | 13.2 | 12.2 | 13.9 | >= 12 |
| Drain efficiency, code 127 (%)             | 43.4 | 36.4 | 41.0 | 41.3 | >= 30 |
| Supply power, code 127 (mW)                | 98.2 |  |  |  | <= 100 |
| Peak INL, sweep, scaling frozen at tt (LSB)| 2.8 | 14.0 | 5.3 | 11.2 | **<= 5** |
| Peak INL, inl bench, 8 mismatch samples at tt (LSB) | 2.50 to 8.19 |  |  |  | **<= 5** |
| Wrong steps in the 16-code sweep           | 0     | 0     | 0         | 0     | 0         |
| Runt pulses in the sweep                   | 0 | 0 | 0 | 0 | 0 |
| Runt pulses, decoder delay 1 ps and 1.8 ns | 0 | 0 | 0 | 0 | 0 |
| Peak sg13_lv VDS, code 127 (V)             |       |       |           | 1.536 | <= 1.6 |
| Peak sg13_hv VDS, code 127 (V)             |       |       |           | 2.036 | <= 3.0 |
| Peak sg13_lv VDS, code 32 (V)              |       |       |           | 1.526 | <= 1.6 |
| Peak sg13_hv VDS, code 32 (V)              |       |       |           | 1.069 | <= 3.0 |
| Drain efficiency at code 63 (%), stretch   | 20.8 | 23.5 | 17.7 | 16.3 | >= 15 |
| Rail loop phase margin (degrees)           | 89.0 | dropout | 90.1 | 86.1 | >= 45 |
| Rail error after start-up (%)              | 0.0000 | 0.0010 | 0.0000 | 0.0000 | <= 2 |
| Rail mean against settled, full code (mV)  | -1.5 | -0.6 | 0.9 | 0.4 | within 10 |
| Rail mean against settled, worst sweep code (mV) | 1.3 | 0.4 | 2.6 | 2.5 | <= 10 |
| Gate pulse width spread, code 127 (ps)     | 5.0 | 5.9 | 11.9 | 2.9 | **<= 10** |
| Gate rising-edge spread, code 127 (ps)     | 4.5 | 3.2 | 5.0 | 6.3 | <= 10 |

The supply power is that of the transistor-level supplies (VDD_PA, VDD and
VBIAS). The decoder runs as RTL in the benches, and its power will be added
from the flow's report once the flow is built. The INL bench visits the
nine INL codes from reset, each held one clk_code period. Its samples move
the rail by about 15 mV, and the top segment's compression with it, which
the scaling frozen at tt cannot follow (design notes, entries 30 and 31).

The schematic of drac_core was last run whole for the first cut. For the
present design, the columns below compare the extracted core with its
schematic only where both were run: the full bench at tt and slow_cold on
revision 3 before the wiring pads (design notes, entries 22 and 29),
whose schematic gave gate spreads of 5 to 8 ps against 23 to 32 ps on the
extraction. The first cut, which is kept in the history (commit 953f8ce),
gave 14.6, 11.1, 12.2 and 16.1 dBm at the four corners on its schematic.

drac_core is drawn by `layout/drac_core.tcl` (Magic, batch) with zero DRC
errors and an LVS match (`signoff/drac_core.toml`), and the plot below was
drawn from it by `make layout-plot` (`boxtone/layout_plot.py`).

![Drawn core](doc/layout.png)

The plots below come from the sign-off run of 2026-12-19 on commit d1e8cf2,
the first cut, and were drawn by
`make plots RUN="signoff run of 2026-12-19, d1e8cf2"` (`boxtone/plots.py`).
They have not been drawn again for revision 3.

![Sweep at every corner](doc/sweep.png)

![Full-code waveforms at tt](doc/full_code.png)

Open rows and parts are listed in `signoff/pending`, which `make check` prints.
The design notes (`doc/design_notes.rst`) record the failures met and the
levers tried, and `doc/design_review.rst` the review of the plan.

## Use

On a fresh machine with the tools below, from the project root:

| Command      | What it does                                                        |
|--------------|---------------------------------------------------------------------|
| `make sim`   | builds the netlists and runs the full-code bench at tt              |
| `make check` | builds everything, runs the unit tests and `signoff run` on every configuration, then prints `signoff/pending` |
| `make crossed` | runs the full bench at the three crossed corners of `signoff/crossed/crossed.toml`, outside CI |
| `make layout-plot` | draws `doc/layout.png` from the drawn core, with the klayout module of `$PYTHON_EXE` |

`make char` runs the stack characterization bench at each corner (on-resistance
at the full-code current peak and the drain charge curve). `make linearize`
draws and extracts the core and runs the sweep at tt for each pass of the
segment scaling until it converges, and then reports the tt-frozen INL at
every corner. It takes about 50 minutes.

## Tools

The project needs ngspice 45 with XSPICE and the Icarus co-simulation library
(`ivlng.so`), Icarus Verilog 13, xschem, Magic, KLayout, Netgen, the IHP
SG13G2 kit under `$PDK_ROOT`, Python 3.11 with the packages of
`requirements.txt`, and `signoff`, the sign-off command that judges every
row of the specification. Only a last line of `SIGNOFF PASS` from `signoff
run` is a sign-off. `SIGNOFF OPEN` means that all that failed is listed in
`signoff/pending`.

## Simulation cost

Each bench prints `wall_s_per_ns`, the wall time of its ngspice run per
simulated nanosecond on one thread. The benches keep trtol at 7 under
XSPICE and integrate trapezoidally with KLU (design notes, entry 24). The
benches simulate 23.5 ns (full), 12 ns (code32), 26.5 ns (backoff), 67 ns
(sweep), 37 ns (inl) and 21 ns (delay), because each code must be held a
whole clk_code period of 4 ns.

The CI run of 2026-12-20 on commit b6cbb4c, `.ci/run` in a fresh clone
with an empty HOME, took 1673 s (27.9 minutes) on 8 cores and ended SIGNOFF
OPEN for boxtone and SIGNOFF PASS for drac_core. Its 49 ngspice runs add up
to 123.5 CPU-minutes of wall time (from each run's deck to its log), within
the 200 CPU-minutes that the plan budgets: the eight mismatch samples of
inl take 26.8, the sweeps 24.7, the full runs 20.0, the delay runs 17.4,
backoff 9.5, code32 8.0, rail_loop 7.7, the planted fault's sweep 6.6, the
core bench 1.7 and rail_start 1.2. The runs took 4.8 to 8.3 s per
simulated nanosecond with eight sharing the cores, and each drawn-core run
first extracts the layout. On a 2-core machine the run should take about
70 minutes, which is an estimate from these figures and has not been run.

## Layout of the repository

| Folder     | Contents                                                          |
|------------|-------------------------------------------------------------------|
| `cells/`   | xschem leaf cells: cascode_sw, drv_pre, drv_final, drv_rail, cas_bias, classe_net |
| `spice/`   | SPICE levels above them: sw_array, drac_core, boxtone             |
| `layout/`  | Magic script that draws drac_core                                 |
| `rtl/`     | seg_decoder in SystemVerilog                                      |
| `benches/` | ngspice benches and their code schedules                          |
| `boxtone/` | measurement, segment scaling, stimulus and plot code (Python)     |
| `signoff/` | sign-off configurations, locked limits and the pending list       |
| `tests/`   | unit tests, test cases and planted faults                         |
| `doc/`     | datasheet, design review and design notes                         |
