# Boxtone

Boxtone is a polar digital-to-RF-amplitude converter (DRAC) on IHP SG13G2, the
amplitude path of a handset polar transmitter. A 7-bit code sets the envelope
of a 2.0 GHz class-E output into 50 ohms. The code gates the RF clock into 20
cascoded switches (sg13_lv under sg13_hv) in four thermometer segments of five
binary bits, and the switches share one class-E network. Piecewise AM-AM
linearization sizes each segment at the typical corner.

```
 code[6:0] --> seg_decoder ------> bit[19:0] --+                          VDD_PA (1.2 V)
 clk_code      (SV, 250 MHz,                   |                              |
 rst_n          ramp limit)                    v                            L_dc
 rf_clk ------------------------------> 20 x drv_pre ---> 20 x drv_final ---> 20 x cascode_sw --> drain --+-- C_s
 clk_code ----------------------------> (latch, NAND,     (last two            (sg13_lv under           |
 (2.0 GHz, 37.5 % high)                  inverter)         inverters)           sg13_hv)          L_s + C_0 + C_m
 VBIAS (3.3 V) --> cas_bias (rppd divider, cap_cmim) --> vcas ---------------------^                      |
                                                                                                   rf_out (50 ohm)
```

## Results

The table below gives the figures of the CI run of 2026-12-20 on commit
66b2fda (`.ci/run` in a fresh clone), which ended SIGNOFF OPEN. Every figure
comes from the schematic (S), with junction areas and estimated wire loads.
Nothing is drawn or extracted in the product yet, and the model is not built.
Stress is the peak over the whole run at the fast process, the worst of
temperature -40 and 85 C and VBIAS 3.0 and 3.6 V.

| Parameter                                  | tt    | slow  | slow_cold | fast  | Limit     | Source |
|--------------------------------------------|-------|-------|-----------|-------|-----------|--------|
| Output power, code 127 (dBm)               | 14.6  | 11.1  | 12.2      | 16.1  | >= 12     | S      |
| Drain efficiency, code 127 (%)             | 48.3  | 36.0  | 41.9      | 54.0  | >= 30     | S      |
| Supply power, code 127 (mW)                | 73.5  |       |           |       | <= 100    | S      |
| Peak INL, sweep, scaling frozen at tt (LSB)| 3.5   | 17.7  | 14.3      | 18.8  | <= 5      | S      |
| Peak INL, inl bench, 8 mismatch samples at tt (LSB) | 4.49 |  |         |       | <= 5      | S      |
| Wrong steps in the 16-code sweep           | 0     | 0     | 0         | 0     | 0         | S      |
| Runt pulses in the sweep                   | 0     | 0     | 0         | 0     | 0         | S      |
| Runt pulses and wrong steps, decoder delay 1 ps and 1.8 ns | 0 | 0 | 0   | 0     | 0         | S      |
| Peak sg13_lv VDS, code 127 (V)             |       |       |           | 1.576 | <= 1.6    | S      |
| Peak sg13_hv VDS, code 127 (V)             |       |       |           | 2.760 | <= 3.0    | S      |
| Peak sg13_lv VDS, code 32 (V)              |       |       |           | 1.521 | <= 1.6    | S      |
| Peak sg13_hv VDS, code 32 (V)              |       |       |           | 1.092 | <= 3.0    | S      |
| Drain efficiency at code 63 (%), stretch   | 24.4  | 12.1  | 15.3      | 35.5  | >= 15     | S      |
| Back-off of code 63 from code 127 (dB)     | 6.0   | 8.9   | 8.3       | 3.9   |           | S      |
| Gate pulse width spread, code 127 (ps)     | 25.3  | 46.9  | 45.9      | 12.0  |           | S      |
| Gate rising-edge spread, code 127 (ps)     | 26.8  | 34.9  | 32.2      | 23.7  |           | S      |
| vcas ripple at code 127 (mV)               | 39    | 26    | 27        | 56    |           | S      |

The supply power is that of the transistor-level supplies (VDD_PA, VDD and
VBIAS). The decoder runs as RTL in the benches, and its power will be added
from the flow's report once the flow is built. The back-off row holds code 63,
which is 6 dB below code 127 only at tt because of the INL at the other
corners. The INL bench visits the nine INL codes from reset, each held one
clk_code period, and reads 4.0 to 4.5 LSB over the samples at tt against the
sweep's 3.5 LSB, because each of its steps spans 15 to 17 codes.

Revision 3 of the design regulates the supply of the switch-gate stage
(drv_rail) against a replica, with a floor set by a driver-PMOS replica,
builds every driver chain from one unit with dummy gate loads, matches the
network with a shunt inductor and draws drac_core, with clean DRC and LVS.
Its snapshot (commit fbee465), run on the extracted core, gave 13.1 to
14.0 dBm and 39 to 46 % at every corner. Before the latch of drv_pre was
buffered it had runt pulses and a wrong step at slow and slow_cold, and
after it two runt pulses remain at slow_cold, which the first cut does not
have, and its peak INL is 4.4, 15.5, 16.2 and 7.3 LSB, so the product stays
on the first cut. Design notes entries 18 to 22,
26 and 27 record it, entry 25 the crossed corners of `make crossed`, and
`signoff/pending` lists its parts.

The plots below come from the sign-off run of 2026-12-19 on commit d1e8cf2,
whose circuit is the one above, and were drawn by
`make plots RUN="signoff run of 2026-12-19, d1e8cf2"` (`boxtone/plots.py`).
The first gives the fundamental and its INL at every code of the sweep, the
second the drain, middle-node, gate and output waveforms at full code.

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

`make char` runs the stack characterization bench at each corner (on-resistance
at the full-code current peak and the drain charge curve). `make linearize` repeats the segment scaling at tt until it converges and then
reports the tt-frozen INL at every corner. It takes about half an hour.

## Tools

The project needs ngspice 45 with XSPICE and the Icarus co-simulation library
(`ivlng.so`), Icarus Verilog 13, xschem, the IHP SG13G2 kit under `$PDK_ROOT`,
Python 3.11 with the packages of `requirements.txt`, and `signoff`, the sign-off
command that judges every row of the specification. Only a last line of
`SIGNOFF PASS` from `signoff run` is a sign-off. `SIGNOFF OPEN` means that all
that failed is listed in `signoff/pending`.

## Simulation cost

Each bench prints `wall_s_per_ns`, the wall time of its ngspice run per
simulated nanosecond on one thread. The netlist has about 530 MOS devices
(400 of them in the 20 drv_pre latches and gates). The benches keep trtol at
7 under XSPICE and integrate trapezoidally with KLU (design notes, entry
24), and with eight runs sharing the 8 cores the runs of the CI took 4 to
6 s per simulated ns. The benches simulate 23.5 ns (full), 12 ns (code32),
26.5 ns (backoff), 67 ns (sweep), 37 ns (inl) and 21 ns (delay), because
each code must be held a whole clk_code period of 4 ns.

The CI run of 2026-12-20 on commit 66b2fda, `.ci/run` in a fresh clone with
an empty HOME, took 1223 s (20.4 minutes) on 8 cores. Its 38 ngspice runs
add up to 120 CPU-minutes of wall time (from each run's deck to its log),
within the 200 CPU-minutes that the plan budgets: the eight mismatch samples
of inl take 30, the sweeps 30, the full runs 19, the delay runs 17, backoff
14, code32 5 and the planted fault's sweep 5. The spec phase took 904 s and
the faults phase 306 s, while other simulations shared the machine. A
second run on commit 953f8ce, whose product files are those of 66b2fda, gave
the same figures in 910 s with 80.5 CPU-minutes. On a 2-core machine the
1141 simulated ns should take about 45 minutes, which is an estimate from
that run and has not been run.

## Layout of the repository

| Folder     | Contents                                                          |
|------------|-------------------------------------------------------------------|
| `cells/`   | xschem leaf cells: cascode_sw, drv_pre, drv_final, cas_bias, classe_net |
| `spice/`   | SPICE levels above them: sw_array, drac_core, boxtone             |
| `rtl/`     | seg_decoder in SystemVerilog                                      |
| `benches/` | ngspice benches and their code schedules                          |
| `boxtone/` | measurement, segment scaling and stimulus code (Python)           |
| `signoff/` | sign-off configuration, locked limits and the pending list        |
| `tests/`   | unit tests, test cases and planted faults                         |
| `doc/`     | datasheet, design review and design notes                         |
