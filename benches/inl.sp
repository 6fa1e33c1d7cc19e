boxtone INL bench
* ============================================================================
* inl.sp   Nine INL codes from reset
* ============================================================================

* Segment endpoints and midpoints in rising order, each step within the
* decoder's ramp limit. The mismatch samples run on this bench, so it holds
* each code one clk_code period and no longer.

.include $ROOT/benches/harness.inc
.model codes d_source(input_file="$ROOT/build/benches/inl.dsrc")

* the operating point lifts vcas by the droop that switching draws, so that
* its mean over the last cycles sits at the unloaded divider voltage
.param vcas_lift = {0.003*vbias}

.control
set num_threads=1
set outfile = inl.dat
tran 1p 37n 0 5p
.endc

.include $ROOT/benches/record.inc
.end
