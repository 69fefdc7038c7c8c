alcove thd: distortion of a 1 kHz full-scale tone, 40 mVpp from 100 kOhm a side, untrimmed

.param trim_code=0
.include $ROOT/circuits/alcove_top.spice
.param supply_ramp=0
.include $ROOT/benches/frontend.inc
.model alcove_seq_model d_cosim(simulation="$ROOT/build/cosim/alcove_seq_cosim.so")

* TONE
* 10 mV amplitude a side in antiphase around VCM: 40 mVpp differential
Vsp src_p 0 sin(0.45 10m 1k 0 0 0)
Vsn src_n 0 sin(0.45 -10m 1k 0 0 0)

* ENABLE
Ven en_src 0 pwl(0 0 1u 0 1.005u {vddd})

.save v(src_p) v(src_n) v(outp) v(outn) v(xdut.ha) v(xdut.hb)

.control
tran 50n 1.11m 0 200n
let vin = v(src_p) - v(src_n)
let vout = v(outp) - v(outn)
let hold_a = v(xdut.ha)
let hold_b = v(xdut.hb)
wrdata thd_wave.txt vin vout hold_a hold_b
.endc
.end
