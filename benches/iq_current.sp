* iq_current: I/Q pair, mean rail current over one IF period, mixing
.include cells/mixer_iq.spice
.include benches/stimulus.spice

Vdd   vdd 0 {vdd}
Iref  vdd iref 10u
Xmode en hg mode_pins

Xlo   lo_i_p lo_i_n lo_q_p lo_q_n lo_quadrature
Xrf   emf_p emf_n rf_p rf_n rf_source
Xdut  vdd 0 iref en hg rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n out_i_p out_i_n out_q_p out_q_n mixer_iq
Xnxi  out_i_p out_i_n next_stage
Xnxq  out_q_p out_q_n next_stage

.control
set num_threads=1
save i(vdd) v(vdd)

* 0.2 us settles the bias lines, then exactly one 2 MHz period
tran 50p 0.7u 0.2u 25p
meas tran idd avg i(vdd) from=0.2u to=0.7u
let idd_ua = -1e6 * idd
let power_mw = 1e3 * idd_ua * 1e-6 * v(vdd)[0]
echo "idd_ua = $&idd_ua"
echo "power_mw = $&power_mw"
.endc
.end
