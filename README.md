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

The table below gives the figures of a whole run of `signoff run
signoff/boxtone.toml` of 2026-12-19 on commit d1e8cf2, which ended SIGNOFF
OPEN. CI gave the same figures on commit d27757a. Every figure comes from the
schematic (S), with junction areas and estimated wire loads. Nothing is drawn or
extracted yet, and the model is not built. Stress is the peak over the whole run
at the fast process, the worst of temperature -40 and 85 C and VBIAS 3.0 and
3.6 V.

| Parameter                                  | tt    | slow  | slow_cold | fast  | Limit     | Source |
|--------------------------------------------|-------|-------|-----------|-------|-----------|--------|
| Output power, code 127 (dBm)               | 14.6  | 11.1  | 12.2      | 16.1  | >= 12     | S      |
| Drain efficiency, code 127 (%)             | 48.3  | 36.0  | 41.9      | 54.0  | >= 30     | S      |
| Supply power, code 127 (mW)                | 73.4  |       |           |       | <= 100    | S      |
| Peak INL, scaling frozen at tt (LSB)       | 3.5   | 17.7  | 14.3      | 18.8  | <= 5      | S      |
| Peak INL, 8 mismatch samples at tt (LSB)   | 3.76  |       |           |       | <= 5      | S      |
| Wrong steps in the 16-code sweep           | 0     | 0     | 0         | 0     | 0         | S      |
| Runt pulses in the sweep                   | 0     | 0     | 0         | 0     | 0         | S      |
| Peak sg13_lv VDS, code 127 (V)             |       |       |           | 1.590 | <= 1.6    | S      |
| Peak sg13_hv VDS, code 127 (V)             |       |       |           | 2.944 | <= 3.0    | S      |
| Peak sg13_lv VDS, code 32 (V)              |       |       |           | 1.522 | <= 1.6    | S      |
| Peak sg13_hv VDS, code 32 (V)              |       |       |           | 1.092 | <= 3.0    | S      |
| Drain efficiency at code 63 (%), stretch   | 24.4  | 12.1  | 15.4      | 35.5  | >= 15     | S      |
| Back-off of code 63 from code 127 (dB)     | 6.0   | 8.9   | 8.3       | 3.9   |           | S      |
| vcas ripple at code 127 (mV)               | 39    | 26    | 27        | 56    |           | S      |

The supply power is that of the transistor-level supplies (VDD_PA, VDD and
VBIAS). The decoder runs as RTL in the benches, and its power will be added
from the flow's report once the flow is built. The back-off row holds code 63,
which is 6 dB below code 127 only at tt because of the INL at the other
corners.

The plots below come from the same run and were drawn by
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
(400 of them in the 20 drv_pre latches and gates), against the 360 of the
plan. With eight runs sharing the 8 cores, the runs of the sign-off took 6 to
13 s per simulated ns, against the plan's 5.8 s/ns estimate. The benches
simulate 23.5 ns (full), 12 ns (code32), 26.5 ns (backoff) and 67 ns
(sweep), because each code must be held a whole clk_code period of 4 ns.

A whole `signoff run` took 29 minutes of wall time and 117 CPU minutes on 8
cores, with other simulations sharing the machine. The CI run, `.ci/run` in a
fresh clone with an empty HOME, took 1512 s (25.2 minutes) on 8 cores on
commit e66c9d1, against the 25 minutes the plan budgets. On a 2-core machine
the same run is expected to take about four times as long.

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
