boxtone code sweep bench
* ============================================================================
* sweep.sp   Sixteen-code sweep across every carry
* ============================================================================

* Visits every carry, each code held one clk_code period. A code presented at
* t reaches the switches at t + 6.8 ns, on an rf_clk rising edge.

.include $ROOT/benches/harness.inc
.model codes d_source(input_file="$ROOT/build/benches/sweep.dsrc")

* The decoder's outputs change 1.8 ns after clk_code rises, the latest that
* its timing constraints allow, so that every carry is also a setup check of
* the drv_pre latches. The full bench takes the earliest.
.param decoder_delay = 1.8n

* the operating point lifts vcas by the droop that switching draws, so that
* its mean over the last cycles sits at the unloaded divider voltage
.param vcas_lift = {0.003*vbias}

.control
set num_threads=1
set outfile = sweep.dat
tran 1p 67n 0 5p
.endc

.include $ROOT/benches/record.inc
.end
