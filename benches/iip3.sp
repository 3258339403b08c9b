* iip3: two tones at 403 and 404 MHz, at -30 and -24 dBm each
.include cells/mixer.spice
.include benches/stimulus.spice

Xmode en hg mode_pins
.include benches/iip3_body.spice
.end
