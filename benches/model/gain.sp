Woken macro for the model: untrimmed DC gain and supply current

.include "@HEADER@"
.include "@NETLIST@"
.param trim_code=0
.include "@ROOT@/circuits/alcove_top.spice"
.param supply_ramp=0
.include "@ROOT@/benches/frontend.inc"
.model alcove_seq_model d_cosim(simulation="@ROOT@/build/cosim/alcove_seq_cosim.so")

* INPUT AND ENABLE
* +5 mV through the wake-up, -5 mV from 130 us
Vsp src_p 0 pwl(0 0.4525 130u 0.4525 130.5u 0.4475)
Vsn src_n 0 pwl(0 0.4475 130u 0.4475 130.5u 0.4525)
Ven en_src 0 pwl(0 0 1u 0 1.005u {vddd})

.save v(src_p) v(src_n) v(outp) v(outn) i(Vdda) v(xdut.ha) v(xdut.hb)

.control
set num_threads=1
tran 50n 210u 0 100n
let vsrc = v(src_p) - v(src_n)
let vout = v(outp) - v(outn)
let idda = -i(Vdda)
let hold_a = v(xdut.ha)
let hold_b = v(xdut.hb)
wrdata gain_wave.txt vsrc vout idda hold_a hold_b
.endc
.end
