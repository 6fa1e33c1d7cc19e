boxtone INL bench
* ============================================================================
* inl.sp   Nine INL codes from reset
* ============================================================================

* Segment endpoints and midpoints in rising order, each step within the
* decoder's ramp limit. The mismatch samples run on this bench, so it holds
* each code one clk_code period and no longer. Code 127 reaches the switches
* at 35.0 ns and is held a whole period too, so that it is measured at the
* same phase as the other codes.

.include $ROOT/benches/harness.inc
.model codes d_source(input_file="$ROOT/build/benches/inl.dsrc")

* the operating point lifts vcas by the droop that switching draws, so that
* its mean over the last cycles sits at the unloaded divider voltage
.param vcas_lift = {0.003*vbias}

.control
set num_threads=1
set outfile = inl.dat
tran 1p 39n 0 5p
.endc

.include $ROOT/benches/record.inc
.end
