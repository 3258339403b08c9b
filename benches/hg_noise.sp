* hg_noise: DSB noise figure with hg high, from held .noise and the transient gain
.include cells/mixer.spice
.include benches/stimulus.spice

.param high_gain = 1
Xmode en hg mode_pins high_gain={high_gain}
.include benches/noise_body.spice
.end
