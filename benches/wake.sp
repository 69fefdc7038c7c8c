alcove wake: enable to output within 1% of settled, +5 mV through 100 kOhm a side

.include $ROOT/circuits/trim_code.inc
.include $ROOT/circuits/alcove_top.spice
.include $ROOT/benches/frontend.inc
.model alcove_seq_model d_cosim(simulation="$ROOT/build/cosim/alcove_seq_cosim.so")

* CASES
* First: EN rises at 10 us with +5 mV. Second: a reading at -20 mV from 200 us,
* power-down at 300 us with the input back at +5 mV, EN again at 310 us.
Vsp src_p 0 pwl(0 0.4525 200u 0.4525 201u 0.44 300u 0.44 301u 0.4525)
Vsn src_n 0 pwl(0 0.4475 200u 0.4475 201u 0.46 300u 0.46 301u 0.4475)
Ven en_src 0 pwl(0 0 10u 0 10.005u {vddd} 300u {vddd} 300.005u 0 310u 0 310.005u {vddd})

.save v(outp) v(outn)

.control
tran 50n 560u 0 200n
let vout = v(outp) - v(outn)
wrdata wake_wave.txt vout
.endc
.end
