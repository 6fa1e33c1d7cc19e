boxtone code-32 stress bench
* ============================================================================
* code32.sp   Code-32 stress bench from reset
* ============================================================================

* Steps from reset to code 32, which reaches the switches at 7.0 ns, and holds
* it to 12.0 ns. Stress is the peak over the whole run.

.include $ROOT/benches/harness.inc
.model codes d_source(input_file="$ROOT/build/benches/code32.dsrc")

* the operating point lifts vcas by the droop that switching draws, so that
* its mean over the last cycles sits at the unloaded divider voltage
.param vcas_lift = {0.001*vbias}

.control
set num_threads=1
set outfile = code32.dat
tran 1p 12n 0 5p
.endc

.include $ROOT/benches/record.inc
.include $ROOT/build/benches/stress.inc
.end
