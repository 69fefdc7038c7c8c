* Shared surroundings of the whole-macro benches: supplies, clock, trim pins,
* the macro and its loads. Each deck adds its input sources (src_p, src_n),
* its enable source (en_src), its .param trim_code and supply_ramp (the rise
* time of both supplies from 0, or 0 for supplies up from the start) and the
* sequencer's model alcove_seq_model, whose path signoff fills in the deck alone.

* SOLVER
* KLU factors the macro's matrix in half the time of Sparse 1.3, with the same
* figures to the last printed digit.
.options klu

* SUPPLIES
Vdda vdda 0 pwl(0 {supply_ramp > 0 ? 0 : vdd} {max(supply_ramp, 1n)} {vdd})
Vddd vddd 0 pwl(0 {supply_ramp > 0 ? 0 : vddd} {max(supply_ramp, 1n)} {vddd})
Vcm vcm_src 0 0.45
Rcm vcm_src vcm 1k

* CLOCK
* 1.6 MHz from the MCU, 5 ns edges, through its driver's resistance. The pin
* has no capacitor: the bridge behind it draws nothing, and a 50 ps RC corner
* at every edge cost a third of the chain's time steps.
Vclk clk_src 0 pulse(0 {vddd} 312.5n 5n 5n 307.5n 625n)
Rclk clk_src clk 1k

* ENABLE
Ren en_src en 1k

* INPUTS
* 100 kOhm a side, the sensor's source resistance; Vip and Vin read the current
Vip src_p src_p_m 0
Vin src_n src_n_m 0
Rsp src_p_m inp 100k
Rsn src_n_m inn 100k

* TRIM PINS
Vtrim0 trim0_src 0 {vddd*(trim_code%2)}
Vtrim1 trim1_src 0 {vddd*(floor(trim_code/2)%2)}
Vtrim2 trim2_src 0 {vddd*(floor(trim_code/4)%2)}
Vtrim3 trim3_src 0 {vddd*(floor(trim_code/8)%2)}
Rtrim0 trim0_src trim0 10k
Rtrim1 trim1_src trim1 10k
Rtrim2 trim2_src trim2 10k
Rtrim3 trim3_src trim3 10k

* MACRO
XDUT vdda 0 vddd 0 inp inn vcm outp outn clk en trim0 trim1 trim2 trim3 ready alcove_top

* LOADS
* the MCU's ADC on each output, a logic input on READY
Cloadp outp 0 1p
Cloadn outn 0 1p
Cready ready 0 20f
