alcove array: passive gain of the DTLNA alone, +-5 mV DC through 100 kOhm a side into CTA1's input load

.include $ROOT/circuits/alcove_drivers.spice

.param tc = 625n
.param tframe = 10u
.param t0 = 1u
.param tedge = 2n
.param step_at = 131u

* SUPPLIES
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vcm vcm_src 0 0.45
Rcm vcm_src vcm 1k

* PHASES
* The sequencer's frame table from t0, 2 ns edges through 1 kOhm, buffered by the macro's own drivers.
Vsa sa_s 0 pulse(0 {vddd} {t0+0.5*tc}  {tedge} {tedge} {7*tc} {tframe})
Vpa pa_s 0 pulse(0 {vddd} {t0+8*tc}  {tedge} {tedge} {1*tc} {tframe})
Vha ha_s 0 pulse(0 {vddd} {t0+10*tc} {tedge} {tedge} {5*tc} {tframe})
Vsb sb_s 0 pulse(0 {vddd} {t0+8.5*tc}  {tedge} {tedge} {7*tc} {tframe})
Vpb pb_s 0 pulse(0 {vddd} {t0+0*tc}  {tedge} {tedge} {1*tc} {tframe})
Vhb hb_s 0 pulse(0 {vddd} {t0+2*tc}  {tedge} {tedge} {5*tc} {tframe})
Vdp dp_s 0 pulse(0 {vddd} {t0+6*tc}  {tedge} {tedge} {1*tc} {tframe/2})
Vva va_s 0 pulse(0 {vddd} {t0+15.5*tc} {tedge} {tedge} {0.5*tc} {tframe})
Vvb vb_s 0 pulse(0 {vddd} {t0+7.5*tc} {tedge} {tedge} {0.5*tc} {tframe})
Rsa sa_s sa_i 1k
Rpa pa_s pa_i 1k
Rha ha_s ha_i 1k
Rsb sb_s sb_i 1k
Rpb pb_s pb_i 1k
Rhb hb_s hb_i 1k
Rdp dp_s dp_i 1k
Rva va_s va_i 1k
Rvb vb_s vb_i 1k
XDRV vdda 0 sa_i pa_i ha_i sb_i pb_i hb_i 0 dp_i 0 0 0
+ sa sa_b pa pa_b ha ha_b sb sb_b pb pb_b hb hb_b ds ds_b dp dp_b dr dr_b rst rst_b en_a en_a_b
+ va_i vb_i va va_b vb vb_b alcove_drivers
CW_SA sa 0 15f
CW_SB sb 0 15f
CW_HA ha 0 15f
CW_HB hb 0 15f
CW_PA pa 0 10f
CW_PB pb 0 10f
CW_DP dp 0 10f
CW_VA va 0 10f
CW_VB vb 0 10f

* INPUT
* 100 kOhm a side, +5 mV, then -5 mV from step_at
Vsp src_p 0 pwl(0 0.4525 {step_at} 0.4525 {step_at+1u} 0.4475)
Vsn src_n 0 pwl(0 0.4475 {step_at} 0.4475 {step_at+1u} 0.4525)
Rsp src_p inp 100k
Rsn src_n inn 100k

* PRECHARGE LINES
* The levels that the downconverter gives for a macro gain of 35 with M = 8, 35/8 of the
* differential input a line, stepping with the input, through the downconverter's output resistance.
Vlp lps 0 pwl(0 0.471875 {step_at} 0.471875 {step_at+1u} 0.428125)
Vln lns 0 pwl(0 0.428125 {step_at} 0.428125 {step_at+1u} 0.471875)
Rlp lps pcp 20k
Rln lns pcn 20k

* ARRAY, UNTRIMMED
XARR 0 inp inn xp xn pcp pcn sa pa ha sb pb hb dp 0 0 0 0 vcm va vb alcove_array

* CTA1 INPUT LOAD
* Each input plate carries Cin's ten 4.85 um units to gates held at their virtual ground by the
* loop, the input-plate reset switch and its wire.
Vvg vg_s 0 0.5
Rvg vg_s vg 1k
XCLP1 vg xp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m=10
XCLN1 vg xn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m=10
XSLP xp 0 vcm 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSLN xn 0 vcm 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
CWLP xp 0 6f
CWLN xn 0 6f

.save v(xp) v(xn) v(src_p) v(src_n)

.control
tran 20n 262u 0 100n
let vx = v(xp) - v(xn)
let vs = v(src_p) - v(src_n)

* Read 100 ns before each hold ends, over the last two frames of each polarity.
let pos = 0
let neg = 0
let n = 0
foreach frame 11 12
  foreach instant 4.275u 9.275u
    let tp = 1u + $frame*10u + $instant
    let tn = tp + 130u
    meas tran xpos find vx at=$&tp
    meas tran xneg find vx at=$&tn
    let pos = pos + xpos
    let neg = neg + xneg
    let n = n + 1
  end
end
meas tran spos avg vs from=120u to=130u
meas tran sneg avg vs from=250u to=260u
let gain = (pos - neg)/n/(spos - sneg)
let gain_db = 20*log10(gain)
echo "gain = $&gain"
echo "gain_db = $&gain_db"
.endc
.end
