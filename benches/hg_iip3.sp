* hg_iip3: iip3 with hg high, two tones at 403 and 404 MHz, -30 and -24 dBm each
.include cells/mixer.spice
.include benches/stimulus.spice

Xmode en hg mode_pins high_gain=1
.include benches/iip3_body.spice
.end
