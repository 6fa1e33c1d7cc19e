boxtone decoder delay bench
* ============================================================================
* delay.sp   Code steps at an extreme decoder output delay
* ============================================================================

* output_delay replaces the decoder's typical delay. The sign-off runs it at
* 1 ps and at 1.8 ns, which bracket the register and buffer delay of the
* standard-cell Liberty at every corner (0.14 to 0.53 ns). Each code is held
* one clk_code period, code 127 included, and measured at the end of it.

.include $ROOT/benches/harness.inc
.model codes d_source(input_file="$ROOT/build/benches/delay.dsrc")
.param decoder_delay = {output_delay}

* the operating point lifts vcas by the droop that switching draws, so that
* its mean over the last cycles sits at the unloaded divider voltage
.param vcas_lift = {0.003*vbias}

.control
set num_threads=1
set outfile = delay.dat
tran 1p 23n 0 5p
.endc

.include $ROOT/benches/record.inc
.end
