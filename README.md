# Boxtone

Boxtone is a polar digital-to-RF-amplitude converter (DRAC) on IHP SG13G2, the
amplitude path of a handset polar transmitter. A 7-bit code sets the envelope
of a 2.0 GHz class-E output into 50 ohms. The code gates the RF clock into 20
cascoded switches (sg13_lv under sg13_hv) in four thermometer segments of five
binary bits, and the switches share one class-E network. The switch-gate
stage runs from a rail regulated on the die (drv_rail), which holds the
on-resistance of a replica switch and has a floor for the slow, cold
corner, so the array keeps its drive against the load across corners.
rail_keep holds the rail's load while rf_clk is stopped, so a burst starts
on a settled rail, and clk_buf drives the code latches' clock controls, so
the load on rf_clk does not follow the code clock. Piecewise AM-AM
linearization sizes each segment at the typical corner.
The switches, their final drivers and the local decoupling form drac_core,
which is drawn by a Magic script and simulated from its extraction.

```
 code[6:0] --> seg_decoder --> bit[19:0] --> 20 x drv_pre --> drac_core ----------------> drain --+-- L_dc --- VDD_PA (1.2 V)
 clk_code      (SV, 250 MHz,                 (latch, NAND,    (drawn: 20 x drv_final,              +-- C_s
 rst_n          ramp limit)                   inverter)        20 x cascode_sw, wiring pads,       +-- L_s + C_0 --+-- rf_out (50 ohm)
                                              ^   ^   ^        vrail and vcas decoupling)                           +-- L_m
 rf_clk (2.0 GHz, 37.5 % high) --+------------+   |   |              ^          ^
   NAND clock inputs             |                |   |              |          |
                                 +--> clk_buf ----+   |              |          |
                                 |    (latch clock)   |              |          |
 clk_code (250 MHz) -------------|--------------------+              |          |
                                 +--> rail_keep (idle load) -------->+ vrail    |
 VDD, VBIAS --> drv_rail (replica, amplifier, pmos pass, floor) ---->+          |
 VBIAS (3.3 V) --> cas_bias (rppd divider with hv diode) ---------------------> vcas
```

## Results

The table below gives the figures of the CI run of 2026-12-21 on commit
5f9b2b5 (`.ci/run` in a fresh clone), which ended SIGNOFF OPEN. Every
figure comes from that run, with drac_core taken from its extraction
(capacitance only) and the other blocks (clk_buf, drv_pre, drv_rail,
rail_keep, cas_bias, classe_net) from their schematics. Power, efficiency,
pulse and sideband figures are taken over two whole clk_code periods at full
code. Stress is the peak over the whole run of every sg13_lv and sg13_hv
device of the circuit at the fast process, the worst of temperature -40 and
85 C and VBIAS 3.0 and 3.6 V. Open rows are marked with their limit in bold.

| Parameter                                          | tt        | slow      | slow_cold | fast      | Limit     |
|----------------------------------------------------|-----------|-----------|-----------|-----------|-----------|
| Output power, code 127 (dBm)                       | 13.10     | 12.28     | 12.18     | 13.73     | >= 12     |
| Drain efficiency, code 127 (%)                     | 44.7      | 34.9      | 43.2      | 43.1      | >= 30     |
| Supply power, code 127 (mW)                        | 77.7      |           |           |           | <= 100    |
| Larger sideband at +-250 MHz, code 127 (dBc)       | -76.3     | -90.1     | -69.8     | -65.0     | <= -40    |
| Peak INL, sweep, scaling frozen at tt (LSB)        | 8.4       | 24.1      | 26.7      | 6.3       | **<= 5**  |
| Peak INL, inl bench, 8 mismatch samples (LSB)      | 4.42 to 10.01 |           |           |           | **<= 5**  |
| Wrong steps in the 16-code sweep                   | 0         | 0         | 0         | 0         | 0         |
| Runt pulses in the sweep                           | 0         | 0         | 0         | 0         | 0         |
| Runt pulses, decoder delay 1 ps and 1.8 ns         | 0         | 0         | 0         | 0         | 0         |
| Peak sg13_lv VDS, code 127 (V)                     |           |           |           | 1.567     | <= 1.6    |
| Peak sg13_hv VDS, code 127 (V)                     |           |           |           | 2.188     | <= 3.0    |
| Peak sg13_lv VDS, code 32 (V)                      |           |           |           | 1.565     | <= 1.6    |
| Peak sg13_hv VDS, code 32 (V)                      |           |           |           | 1.960     | <= 3.0    |
| Drain efficiency at code 63 (%), stretch           | 24.5      | 26.4      | 32.2      | 18.7      | >= 15     |
| Rail loop phase margin (degrees)                   | 89.0      | dropout   | 92.5      | 86.1      | >= 45     |
| Rail error after start-up (%)                      | 0.090     | 0.002     | 0.000     | 0.041     | <= 2      |
| Rail droop after rf_clk starts (mV)                | 6.4       | 4.8       | 5.9       | 6.5       | <= 10     |
| Rail recovery to within 10 mV (ns)                 | 0         | 0         | 0         | 0         | <= 16     |
| Rail mean against settled, full code (mV)          | -0.1      | -0.7      | -1.0      | 0.1       | within 10 |
| Rail mean against settled, worst sweep code (mV)   | 1.9       | 0.7       | 1.1       | 2.8       | <= 10     |
| Gate pulse width spread, code 127 (ps)             | 5.5       | 6.6       | 9.0       | 2.7       | <= 10     |
| Gate rising-edge spread, code 127 (ps)             | 5.0       | 2.9       | 4.8       | 6.7       | <= 10     |


The supply power is that of the circuit's own supplies (VDD_PA, VDD and
VBIAS), because the benches' reference rail and cascode replica run from
their own sources. The decoder runs as RTL in the benches, and its power
will be added from the flow's report once the flow is built. While rf_clk
is stopped, rail_keep draws 11.6 to 12.6 mA from VDD to hold the rail's
load, and rf_clk must rest low.

The INL rows are open. The segment scales were frozen at tt before the
drain strap's inductance was modelled (the tt sweep gives 2.8 LSB without
it), the floor at slow_cold now trades INL for output power, and the spread
of the mismatch samples does not follow the rail (design notes, entries 41,
42 and 44). `make crossed` ran every block's shortest bench and the full
bench at three crossings of the specification's ranges on the same commit.
Every block kept working, and one row was missed: 11.76 dBm at ff, -40 C,
1.32 V with the worst-case passives, which `signoff/pending` lists (design
notes, entry 45).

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
| `make crossed` | runs each block's shortest bench (rail_loop, rail_start, burst, delay) and the full bench at the three crossed corners of `signoff/crossed/crossed.toml`, outside CI |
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
benches simulate 30 ns (full), 12 ns (code32), 27 ns (backoff), 67 ns
(sweep), 39 ns (inl), 23 ns (delay) and 40 ns (burst), because full takes
two whole clk_code periods of 4 ns and the others hold each code a whole
period. Before each whole-circuit run a second ngspice process measures the
rail's switching load over 1 ns (design notes, entry 39).

The CI run of 2026-12-21 on commit 48f1318, `.ci/run` in a fresh clone
with an empty HOME and nothing else running, took 2538 s (42.3 minutes) on
8 cores and ended SIGNOFF OPEN for boxtone and SIGNOFF PASS for drac_core,
with the same figures as the run of 5f9b2b5 in the table above (commit
48f1318 changes only the documents and one measurement function, whose
output is identical on that run's records). Its 57 ngspice runs add up to
223.7 CPU-minutes of wall time (printed at the end of `.ci/run`): the eight
mismatch samples of inl take 48.7, the sweeps 43.7, the full runs 40.0, the
delay runs 29.8, backoff 18.3, code32 12.2, rail_loop 9.9, burst 9.1, the
core bench and rail_start about 3 and the planted faults 1.1. That is over
the 150 CPU-minutes that CI may spend. A 2-core machine would need an
estimated 120 minutes or more, at its limit, which is an estimate from this
run and not a run on two cores. The budget is listed in `signoff/pending`.

## Layout of the repository

| Folder     | Contents                                                          |
|------------|-------------------------------------------------------------------|
| `cells/`   | xschem leaf cells: cascode_sw, clk_buf, drv_pre, drv_final, drv_rail, rail_keep, cas_bias, classe_net |
| `spice/`   | SPICE levels above them: sw_array, drac_core, boxtone             |
| `layout/`  | Magic script that draws drac_core                                 |
| `rtl/`     | seg_decoder in SystemVerilog                                      |
| `benches/` | ngspice benches and their code schedules                          |
| `boxtone/` | measurement, stress device list, segment scaling, stimulus and plot code (Python) |
| `signoff/` | sign-off configurations, locked limits and the pending list       |
| `tests/`   | unit tests, test cases and planted faults                         |
| `doc/`     | datasheet, design review and design notes                         |
