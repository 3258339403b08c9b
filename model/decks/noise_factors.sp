* noise_factors: drain noise of each device kind at its operating point
.include @HEADER@

* Each device is biased by sources at its terminals. The drain is fed
* through an inductor, so the noise current flows in the device alone.
@DEVICES@

.control
set num_threads=1
set sqrnoise
save all @SAVES@
op
@GMS@
@NOISES@
.endc
.end
