alcove rin: input resistance, DC gain and power with the committed trim code

.include $ROOT/circuits/trim_code.inc
.include $ROOT/circuits/alcove_top.spice
.param supply_ramp=0
.include $ROOT/benches/frontend.inc
.model alcove_seq_model d_cosim(simulation="$ROOT/build/cosim/alcove_seq_cosim.so")

* INPUT
* +5 mV until settled, then -5 mV for 15 frames; each window is two frames
.param step_at=150u
Vsp src_p 0 pwl(0 0.4525 {step_at} 0.4525 {step_at+1u} 0.4475)
Vsn src_n 0 pwl(0 0.4475 {step_at} 0.4475 {step_at+1u} 0.4525)

* ENABLE
Ven en_src 0 pwl(0 0 1u 0 1.005u {vddd})

* Window charges need 0.1 fC a frame.
.options chgtol=1e-16 abstol=1e-13

.save v(src_p) v(src_n) v(inp) v(inn) v(outp) v(outn) i(Vip) i(Vin) i(Vdda) v(vdda) v(xdut.ha) v(xdut.hb)

.control
tran 50n 300u 0 100n
let iin_p = i(Vip)
let iin_n = i(Vin)
let vsrc = v(src_p) - v(src_n)
let vpin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let vocm = (v(outp) + v(outn))/2
let pdda = -i(Vdda) * v(vdda)
let hold_a = v(xdut.ha)
let hold_b = v(xdut.hb)
wrdata rin_wave.txt iin_p iin_n vsrc vpin vout vocm pdda hold_a hold_b
.endc
.end
