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

The table below gives the figures of the signed-off configuration's run,
`signoff run signoff/boxtone.toml` (RESULTS_RUN). Every figure comes from the
schematic (S), with junction areas and estimated wire loads. Nothing is drawn or
extracted yet, and the model is not built. Stress is the peak over the whole run
at the fast process, the worst of temperature -40 and 85 C and VBIAS 3.0 and
3.6 V.

RESULTS_TABLE

Open rows and parts are listed in `signoff/pending`, which `make check` prints.
The design notes (`doc/design_notes.rst`) record the failures met and the
levers tried, and `doc/design_review.rst` the review of the plan.

## Use

On a fresh machine with the tools below, from the project root:

| Command      | What it does                                                        |
|--------------|---------------------------------------------------------------------|
| `make sim`   | builds the netlists and runs the full-code bench at tt              |
| `make check` | builds everything, runs the unit tests and `signoff run` on every configuration, then prints `signoff/pending` |

`make linearize` repeats the segment scaling at tt until it converges and then
reports the tt-frozen INL at every corner. It takes about half an hour.

## Tools

The project needs ngspice 45 with XSPICE and the Icarus co-simulation library
(`ivlng.so`), Icarus Verilog 13, xschem, the IHP SG13G2 kit under `$PDK_ROOT`,
Python 3.11 with the packages of `requirements.txt`, and `signoff`, the sign-off
command that judges every row of the specification. Only a last line of
`SIGNOFF PASS` from `signoff run` is a sign-off. `SIGNOFF OPEN` means that all
that failed is listed in `signoff/pending`.

## Simulation cost

RATE_TEXT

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
