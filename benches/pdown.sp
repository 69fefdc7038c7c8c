alcove pdown: analog supply current with EN low

.include $ROOT/circuits/trim_code.inc
.include $ROOT/circuits/alcove_top.spice
.param supply_ramp=0
.include $ROOT/benches/frontend.inc
.model alcove_seq_model d_cosim(simulation="$ROOT/build/cosim/alcove_seq_cosim.so")

Vsp src_p 0 0.4525
Vsn src_n 0 0.4475
Ven en_src 0 0

.save i(Vdda) v(vdda)

.control
tran 20n 40u 0 100n
let idda = -i(Vdda)
wrdata pdown_wave.txt idda
.endc
.end
