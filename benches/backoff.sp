boxtone back-off bench
* ============================================================================
* backoff.sp   Code-63 back-off bench
* ============================================================================

* Code 63 reaches the switches at 11.0 ns and is measured over 13.45 to
* 14.95 ns. Code 127 follows under the ramp limit, reaches the switches at
* 19.0 ns and is the reference over 21.45 to 22.95 ns, two clk_code periods
* later and so at the same phase.

.include $ROOT/benches/harness.inc
.model codes d_source(input_file="$ROOT/build/benches/backoff.dsrc")

* the operating point lifts vcas by the droop that switching draws, so that
* its mean over the last cycles sits at the unloaded divider voltage
.param vcas_lift = {0.003*vbias}

.control
set num_threads=1
set outfile = backoff.dat
tran 1p 23n 0 5p
.endc

.include $ROOT/benches/record.inc
.end
