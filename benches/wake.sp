alcove wake: enable to output within 1% of settled, +5 mV through 100 kOhm a side

.include $ROOT/circuits/trim_code.inc
.include $ROOT/circuits/alcove_top.spice
.param supply_ramp=100u
.include $ROOT/benches/frontend.inc
.model alcove_seq_model d_cosim(simulation="$ROOT/build/cosim/alcove_seq_cosim.so")

* CASES
* First: both supplies ramp from 0 over 100 us with EN low and CLK running, and
* EN rises at 110 us with +5 mV. Second: a reading at -20 mV from 250 us,
* power-down at 300 us with the input back at +5 mV, EN again at 310 us.
Vsp src_p 0 pwl(0 0.4525 250u 0.4525 251u 0.44 300u 0.44 301u 0.4525)
Vsn src_n 0 pwl(0 0.4475 250u 0.4475 251u 0.46 300u 0.46 301u 0.4475)
Ven en_src 0 pwl(0 0 110u 0 110.005u {vddd} 300u {vddd} 300.005u 0 310u 0 310.005u {vddd})

.save v(outp) v(outn) v(xdut.ha) v(xdut.hb) v(ready)

.control
tran 50n 460u 0 200n
let vout = v(outp) - v(outn)
let hold_a = v(xdut.ha)
let hold_b = v(xdut.hb)
let ready_pin = v(ready)
wrdata wake_wave.txt vout hold_a hold_b ready_pin
.endc
.end
