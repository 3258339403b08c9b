* ------------------------------------------------------------------------------
* stimulus.spice  LO, RF sources and next stage of the benches
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* LO drive
* ------------------------------------------------------------------------------
* The LO starts at its mean, so the coupling capacitors start at lo_bias. A
* delayed drive holds its mean until the delay has passed.
.subckt lo_drive lo_p lo_n freq=401e6 edge=150p swing=0.4 delay=0
Vp    src_p 0 PWL(0 0 {edge/2} {swing} {0.5/freq-edge/2} {swing} {0.5/freq+edge/2} {-swing}
+                 {1/freq-edge/2} {-swing} {1/freq} 0) r=0 td={delay}
Vn    src_n 0 PWL(0 0 {edge/2} {-swing} {0.5/freq-edge/2} {-swing} {0.5/freq+edge/2} {swing}
+                 {1/freq-edge/2} {swing} {1/freq} 0) r=0 td={delay}
Rp    src_p lo_p 50
Rn    src_n lo_n 50
.ends lo_drive

* Quadrature LO of the I/Q pair: Q is the LO a quarter period after I
.subckt lo_quadrature lo_i_p lo_i_n lo_q_p lo_q_n freq=401e6 edge=150p swing=0.4
Xi    lo_i_p lo_i_n lo_drive freq={freq} edge={edge} swing={swing}
Xq    lo_q_p lo_q_n lo_drive freq={freq} edge={edge} swing={swing} delay={0.25/freq}
.ends lo_quadrature

* ------------------------------------------------------------------------------
* RF sources
* ------------------------------------------------------------------------------
* amplitude is the EMF of one side, half the differential EMF. The default,
* 8.94 mV differential, is -40 dBm available from 100 ohm.
.subckt rf_source emf_p emf_n rf_p rf_n amplitude=4.472m freq=403e6
Vp    emf_p 0 SIN(0 {amplitude} {freq})
Vn    emf_n 0 SIN(0 {-amplitude} {freq})
Rp    emf_p rf_p 50
Rn    emf_n rf_n 50
.ends rf_source

* Two equal tones in series on each side, -30 dBm a tone by default
.subckt rf_two_tone emf_p emf_n rf_p rf_n amplitude=14.142m freq1=403e6 freq2=404e6
V1p   emf_p mid_p SIN(0 {amplitude} {freq1})
V2p   mid_p 0     SIN(0 {amplitude} {freq2})
V1n   emf_n mid_n SIN(0 {-amplitude} {freq1})
V2n   mid_n 0     SIN(0 {-amplitude} {freq2})
Rp    emf_p rf_p 50
Rn    emf_n rf_n 50
.ends rf_two_tone

* ------------------------------------------------------------------------------
* Mode pins
* ------------------------------------------------------------------------------
* Static CMOS levels from a 1 kohm driver: run = 1 drives en to vdd, and
* high_gain = 1 drives hg to vdd
.subckt mode_pins en hg run=1 high_gain=0
Ven   en_src 0 {run * vdd}
Vhg   hg_src 0 {high_gain * vdd}
Ren   en_src en 1k
Rhg   hg_src hg 1k
.ends mode_pins

* ------------------------------------------------------------------------------
* Next stage
* ------------------------------------------------------------------------------
.subckt next_stage out_p out_n
Rdiff out_p out_n 10k
Cp    out_p 0 1p
Cn    out_n 0 1p
.ends next_stage

* ------------------------------------------------------------------------------
* Wake-up drive
* ------------------------------------------------------------------------------
* en rises to vdd at delay with a 1 ns edge, from the same 1 kohm driver as
* mode_pins, and hg is held low
.subckt wake_pins en hg delay=200n edge=1n
Ven   en_src 0 PWL(0 0 {delay} 0 {delay + edge} {vdd})
Vhg   hg_src 0 0
Ren   en_src en 1k
Rhg   hg_src hg 1k
.ends wake_pins
