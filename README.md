# Boxtone

Boxtone is a polar digital-to-RF-amplitude converter (DRAC) on IHP SG13G2, the
amplitude path of a handset polar transmitter. A 7-bit code sets the envelope
of a 2.0 GHz class-E output into 50 ohms. The code gates the RF clock into 20
cascoded switches (sg13_lv under sg13_hv) in four thermometer segments of five
binary bits, and the switches share one class-E network. The switch-gate
stage runs from a rail regulated on the die (drv_rail), which holds the
on-resistance of a replica switch and has a floor that follows the
switch-gate PMOS threshold, so the array keeps its drive against the load
across corners. The replica's cascode gate takes a reference that does not
follow VBIAS, and the floor rises with VBIAS, so the output holds over the
whole bias range.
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

The table below gives the figures of the CI run of 2026-12-22 on commit
c6f6d01 (`.ci/run` in a fresh clone with an empty HOME), which ended SIGNOFF
OPEN for boxtone and SIGNOFF PASS for drac_core. drac_core is taken from its
extraction (capacitance only) and the other blocks (clk_buf, drv_pre,
drv_rail, rail_keep, cas_bias, classe_net) from their schematics; signoff's
table calls every such figure "on the schematic", because only drac_core has
a layout. Power, efficiency, pulse and sideband figures are taken over one
whole clk_code period at full code. Figures marked (model) come from the
model fitted to the model bench's runs at the same corner. The rows at VBIAS
3.3 and 3.6 V run the full bench at slow and slow_cold with VBIAS raised
from the corner's 3.0 V, and the rows at 1.08 V run it at fast with VDD_PA
and VDD at 1.08 V and VBIAS at 3.0, 3.3 and 3.6 V. Open rows are marked with
their limit in bold. The datasheet (`doc/datasheet.rst`) gives the figures
by function, with the decoder's timing and the rail's behaviour.

| Parameter                                          | tt        | slow      | slow_cold | fast      | Limit     |
|----------------------------------------------------|-----------|-----------|-----------|-----------|-----------|
| Output power, code 127 (dBm)                       | 13.11     | 12.29     | 12.43     | 14.30     | >= 12     |
| Drain efficiency, code 127 (%)                     | 44.7      | 34.9      | 42.3      | 45.9      | >= 30     |
| Output power, code 127, VBIAS 3.3 and 3.6 V (dBm)  |           | 12.32, 12.25 | 12.48, 12.44 |        | >= 12     |
| Drain efficiency, code 127, VBIAS 3.3 and 3.6 V (%) |          | 34.2, 32.7 | 40.8, 38.4 |          | >= 30     |
| Output power, code 127, 1.08 V, VBIAS 3.0, 3.3 and 3.6 V (dBm) | |      |           | 12.22, 12.35, 12.34 | >= 12 |
| Drain efficiency, code 127, 1.08 V, VBIAS 3.0, 3.3 and 3.6 V (%) | |    |           | 43.3, 42.9, 41.0 | >= 30 |
| Supply power, code 127, with the decoder (mW)      | 79.4      |           |           |           | <= 100    |
| Larger sideband at +-250 MHz, code 127 (dBc)       | -71.8     | -79.3     | -69.9     | -63.2     | <= -40    |
| Peak INL, sweep, scaling frozen at tt (LSB)        | 8.6       | 24.2      | 31.8      | 5.4       | **<= 5**  |
| Peak INL, inl bench, 8 mismatch samples (LSB)      | 4.51 to 9.04 |        |           |           | **<= 5**  |
| Wrong steps and runts, sweep, decoder delay 1.8 ns | 0         | 0         | 0         | 0         | 0         |
| RF cycles with neither code's word, sweep, 1.8 ns  | 0         | 4         | 4         | 0         | **0**     |
| Wrong steps and runts, ramp, decoder delay 1 ps    | 0         | 0         | 0         | 0         | 0         |
| Peak sg13_lv VDS, code 127 (V)                     |           |           |           | 1.566     | <= 1.6    |
| Peak sg13_hv VDS, code 127 (V)                     |           |           |           | 2.154     | <= 3.0    |
| Peak sg13_lv VDS, code 32 (V)                      |           |           |           | 1.564     | <= 1.6    |
| Peak sg13_hv VDS, code 32 (V)                      |           |           |           | 2.107     | <= 3.0    |
| Drain efficiency at code 63 (%)                    | 24.6      | 26.4      | 33.8      | 23.2      |           |
| Back-off of code 63 from code 127 (dB)             | 5.0       | 3.3       | 2.6       | 5.5       |           |
| Model against transistors, worst check code (%)    | 0.52      | 1.05      | 0.88      | 0.73      | <= 3      |
| ACPR, 8.0 dB PAPR envelope (dBc), stretch (model)  | -30.2     | -26.0     | -24.5     | -27.9     | **<= -40** |
| EVM, 8.0 dB PAPR envelope (%) (model)              | 5.8       | 10.4      | 12.3      | 7.9       |           |
| Rail loop phase margin (degrees)                   | 89.1      | dropout   | 92.6      | 88.1      | >= 45     |
| Rail error after start-up (%)                      | 0.089     | 0.015     | 0.530     | 0.057     | <= 2      |
| Rail droop after rf_clk starts (mV)                | 6.4       | 4.8       | 5.9       | 7.1       | <= 10     |
| Rail recovery to within 10 mV (ns)                 | 0         | 0         | 0         | 0         | <= 16     |
| Gate pulse width spread, code 127 (ps)             | 5.5       | 6.6       | 7.2       | 2.9       | <= 10     |
| Gate rising-edge spread, code 127 (ps)             | 5.0       | 2.8       | 4.1       | 6.1       | <= 10     |
| Decoder testbench errors, codes checked            | 0, 128    |           |           |           | 0, 128    |
| Decoder unknown outputs after reset                | 0         |           |           |           | 0         |
| Decoder setup and hold slack, slow Liberty (ns)    | 0.876, 0.104 |        |           |           | >= 0      |
| Decoder setup and hold slack, fast Liberty (ns)    | 1.385, 0.090 |        |           |           | >= 0      |
| Decoder detailed-route violations                  | 0         |           |           |           | 0         |

The supply power is that of the circuit's own supplies (77.9 mW for VDD_PA,
VDD and VBIAS) and the decoder's 1.49 mW from the flow's report at the fast
Liberty corner. While rf_clk is stopped, rail_keep draws 11.6 to 12.6 mA
from VDD to hold the rail's load, and rf_clk must rest low. The four
planted faults of boxtone (swapped bits of segment 1, the floor amplifier's
inputs swapped, bit 14's pre-driver at the size of bit 10, and a ramp limit
of 33 codes) and the layout fault of drac_core were each caught.

The INL rows are open. The segment scales were frozen at tt before the
drain strap's inductance was modelled, the floor at slow_cold trades INL for
output power, and the spread of the mismatch samples does not follow the
rail (design notes, entries 41, 42 and 44). The ACPR stretch row is missed
because of the array's AM-PM (design notes, entry 50). The efficiency
stretch row is not measured, because the back-off bench's point is code 63
and not 6 dB of back-off. `make crossed` on
2fcb315 met every row but the INL at the three crossings, except the
burst droop at ss, -40 C with the best-case passives (10.35 mV), which the
wider floor pass device of e25ebdb brings to 5.94 mV in a run of that
bench alone (design notes, entries 52 and 53). `make crossings` on the
netlists of c6f6d01 ran the full bench at both ends of the drain supply,
the temperature and VBIAS with typical, slow and fast transistors, and
every crossing gave at least 12.22 dBm and 32.7 % (design notes, entry 55).

drac_core is drawn by `layout/drac_core.tcl` (Magic, batch) with zero DRC
errors and an LVS match (`signoff/drac_core.toml`), and the plot below was
drawn from it by `make layout-plot` (`boxtone/layout_plot.py`).

![Drawn core](doc/layout.png)

The plots below come from the CI run of c6f6d01 named above, and were drawn
by `make plots RUN="CI run c6f6d01"` (`boxtone/plots.py`) from its
`build/signoff/boxtone/spec` folder.

![Sweep at every corner](doc/sweep.png)

![Full-code waveforms at tt](doc/full_code.png)

![Efficiency against back-off](doc/backoff.png)

![Model INL, DNL and spectrum](doc/model.png)

Open rows and parts are listed in `signoff/pending`, which `make check` prints.
The design notes (`doc/design_notes.rst`) record the failures met and the
levers tried, and `doc/design_review.rst` the review of the plan.

## Use

On a fresh machine with the tools below, from the project root:

| Command      | What it does                                                        |
|--------------|---------------------------------------------------------------------|
| `make sim`   | builds the netlists and runs the full-code bench at tt              |
| `make check` | builds everything, runs the unit tests and `signoff run` on every configuration, then prints `signoff/pending` |
| `make crossed` | runs each block's shortest bench (rail_loop, rail_start, burst), the full bench and the sweep at the three crossed corners of `signoff/crossed/crossed.toml`, outside CI |
| `make crossings` | runs the full bench at both ends of VDD_PA and VDD together, the temperature and VBIAS with tt, ss and ff transistors (24 runs), outside CI, and fails if a run gives no figures or an output power or efficiency row is missed |
| `make decoder-tb`, `make decoder-reset` | run the decoder's self-checking testbench and its reset test in Icarus |
| `make decoder-flow` | runs the stock OpenROAD flow on seg_decoder (`flow/`) and prints its routed slack, route violations and power |
| `make layout-plot` | draws `doc/layout.png` from the drawn core, with the klayout module of `$PYTHON_EXE` |

`make char` runs the stack characterization bench at each corner (on-resistance
at the full-code current peak and the drain charge curve). `make linearize`
draws and extracts the core and runs the sweep at tt for each pass of the
segment scaling until it converges, and then reports the tt-frozen INL at
every corner. It takes about 50 minutes.

## Tools

The project needs ngspice 45 with XSPICE and the Icarus co-simulation library
(`ivlng.so`), Icarus Verilog 13, xschem, Magic, KLayout, Netgen, Yosys,
OpenROAD and OpenSTA, OpenROAD-flow-scripts at `$FLOW_HOME`, the IHP
SG13G2 kit under `$PDK_ROOT`, Python 3.11 with the packages of
`requirements.txt`, and `signoff`, the sign-off command that judges every
row of the specification. Only a last line of `SIGNOFF PASS` from `signoff
run` is a sign-off. `SIGNOFF OPEN` means that all that failed is listed in
`signoff/pending`.

## Simulation cost

Each bench prints `wall_s_per_ns`, the wall time of its ngspice run per
simulated nanosecond on one thread. The benches keep trtol at 7 under
XSPICE, integrate trapezoidally with KLU and run at reltol 1e-3 (design
notes, entries 24 and 46). They simulate 26 ns (full), 12 ns (code32), 23
ns (backoff), 67 ns (sweep), 39 ns (inl) and 40 ns (burst), because each
code is held a whole clk_code period of 4 ns and the decoder takes four
periods from code 0 to full code. The model bench simulates 107 ns a
corner, because each of its 13 codes is held two periods (design notes,
entry 51). Before each whole-circuit run a second ngspice process measures
the rail's switching load over 1 ns (design notes, entry 39).

The CI run of c6f6d01 named above took 1984 s (33 minutes) on 8 cores with
no other simulation running. Its 64 ngspice runs add up to 154.1
CPU-minutes of wall time (printed at the end of `.ci/run`): the full runs
take 32.6, the eight mismatch samples of inl 26.2, the planted faults 24.1
(18.7 of it for bit 14's pre-driver, which runs the model bench again at
every corner), the sweeps 22.2, the model bench 20.8, backoff 9.0,
rail_loop 5.9, code32 5.4, burst 5.3, and the core bench and rail_start
about 2.5. The decoder's flow took about 105 s. The fifteen full runs
include the four at VBIAS 3.3 and 3.6 V at slow and slow_cold and the three
at 1.08 V at fast, which took 6.2. The figure follows the load and speed of
the machine: the other 61 runs took 147.9 CPU-minutes here and 133.9 in the
CI run of 3883371, 220.8 in that of e25ebdb, while another simulation ran
beside it, and 202.0 in that of 5570c28. It is over the 150 CPU-minutes
that CI may spend in this run, and a 2-core machine would need an estimated
82 minutes by this run (72 to 115 by the others), half the simulation plus
about 5 minutes of build, flow and layout checks, against its limit of 120.
These are estimates from the runs and not a run
on two cores. The budget stays listed in `signoff/pending`.

## Layout of the repository

| Folder     | Contents                                                          |
|------------|-------------------------------------------------------------------|
| `cells/`   | xschem leaf cells: cascode_sw, clk_buf, drv_pre, drv_final, drv_rail, rail_keep, cas_bias, classe_net |
| `spice/`   | SPICE levels above them: sw_array, drac_core, boxtone             |
| `layout/`  | Magic script that draws drac_core                                 |
| `rtl/`     | seg_decoder in SystemVerilog                                      |
| `flow/`    | OpenROAD-flow-scripts configuration, constraints and script of seg_decoder |
| `benches/` | ngspice benches, their code schedules, the model's deck and the decoder's Icarus benches |
| `boxtone/` | model, measurement, stress device list, segment scaling, stimulus, flow report and plot code (Python) |
| `signoff/` | sign-off configurations, locked limits and the pending list       |
| `tests/`   | unit tests, test cases and planted faults                         |
| `doc/`     | datasheet, design review and design notes                         |
