alcove rin_check: the rin windows and tolerances on a known 50 MOhm across the input

* Same sources, ammeters, time step, windows and options as rin, with the macro
* replaced by a resistor, so the reading must be 50 MOhm.
.param step_at=150u
Vsp src_p 0 pwl(0 0.4525 {step_at} 0.4525 {step_at+1u} 0.4475)
Vsn src_n 0 pwl(0 0.4475 {step_at} 0.4475 {step_at+1u} 0.4525)
Vip src_p src_p_m 0
Vin src_n src_n_m 0
Rsp src_p_m inp 100k
Rsn src_n_m inn 100k
Rknown inp inn 50meg
Cpins inp 0 12p
Cpinn inn 0 12p

.options chgtol=1e-16 abstol=1e-13

.save v(src_p) v(src_n) v(inp) v(inn) i(Vip) i(Vin)

.control
tran 50n 300u 0 100n
let iin_p = i(Vip)
let iin_n = i(Vin)
let vsrc = v(src_p) - v(src_n)
let vpin = v(inp) - v(inn)
wrdata rin_wave.txt iin_p iin_n vsrc vpin
.endc
.end
