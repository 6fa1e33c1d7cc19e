boxtone full-code bench
* ============================================================================
* full.sp   Full-code bench from reset
* ============================================================================

* Ramps from reset to code 127 under the decoder's ramp limit. Full code
* reaches the switches at 19.0 ns and is held to 26.0 ns, so that power,
* pulse and sideband figures are taken over the whole clk_code period from
* 22.0 ns. Stress is the peak over the whole run.

.include $ROOT/benches/harness.inc
.model codes d_source(input_file="$ROOT/build/benches/full.dsrc")

* The decoder's outputs change 1 ps after clk_code rises, the earliest, so
* that every step of the ramp is also a hold check of the drv_pre latches.
* The sweep takes the latest.
.param decoder_delay = 1p

* the operating point lifts vcas by the droop that switching draws, so that
* its mean over the last cycles sits at the unloaded divider voltage
.param vcas_lift = {0.004*vbias}

.control
set num_threads=1
set outfile = full.dat
tran 1p 26n 0 5p
.endc

.include $ROOT/benches/record.inc
.include $ROOT/build/benches/stress.inc
.end
