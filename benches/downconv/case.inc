.param tc = 625n
.param tframe = 10u
.param t0 = 1u
.param tedge = 2n
.param vcm = 0.45

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vcm vcm_s 0 {vcm}
Rcm vcm_s vcm 1k

* PHASE SOURCES
* The sequencer's frame table from t0, 2 ns edges through 1 kOhm. PB starts in
* the second frame, once stage B has sampled. SA, SB, VA and VB start half a
* cycle into their cycles, as the sequencer's falling-edge flops make them, and
* VA and VB end at the next rising edge.
Vsa sa_s 0 pulse(0 {vddd} {t0+0.5*tc}  {tedge} {tedge} {7*tc} {tframe})
Vpa pa_s 0 pulse(0 {vddd} {t0+8*tc}  {tedge} {tedge} {1*tc} {tframe})
Vha ha_s 0 pulse(0 {vddd} {t0+10*tc} {tedge} {tedge} {5*tc} {tframe})
Vsb sb_s 0 pulse(0 {vddd} {t0+8.5*tc}  {tedge} {tedge} {7*tc} {tframe})
Vpb pb_s 0 pulse(0 {vddd} {t0+16*tc} {tedge} {tedge} {1*tc} {tframe})
Vhb hb_s 0 pulse(0 {vddd} {t0+18*tc} {tedge} {tedge} {5*tc} {tframe})
Vds ds_s 0 pulse(0 {vddd} {t0+3*tc}  {tedge} {tedge} {2*tc} {tframe/2})
Vdp dp_s 0 pulse(0 {vddd} {t0+6*tc}  {tedge} {tedge} {1*tc} {tframe/2})
Vdr dr_s 0 pulse(0 {vddd} {t0+1*tc}  {tedge} {tedge} {1*tc} {tframe/2})
Vva va_s 0 pulse(0 {vddd} {t0+15.5*tc} {tedge} {tedge} {0.5*tc} {tframe})
Vvb vb_s 0 pulse(0 {vddd} {t0+7.5*tc} {tedge} {tedge} {0.5*tc} {tframe})
Rsa sa_s sa_i 1k
Rpa pa_s pa_i 1k
Rha ha_s ha_i 1k
Rsb sb_s sb_i 1k
Rpb pb_s pb_i 1k
Rhb hb_s hb_i 1k
Rds ds_s ds_i 1k
Rdp dp_s dp_i 1k
Rdr dr_s dr_i 1k
Rva va_s va_i 1k
Rvb vb_s vb_i 1k

* TRIM CODE
* Every TRIM pin on one source: code 0, then code 15 in the second run.
.param trim_high = 0
Vtrim trim_s 0 {vddd*trim_high}
Rtrim trim_s trim 10k

* CTA1 GATE LEVEL
* the virtual ground behind Cin, as in the array testbench
Vvg vg_s 0 0.5
Rvg vg_s vg 1k

* DRIVERS
Xdrv vdda 0 sa_i pa_i ha_i sb_i pb_i hb_i ds_i dp_i dr_i 0 0
+ sa sab pa pab ha hab sb sbb pb pbb hb hbb
+ ds dsb dp dpb dr drb rst rstb en enb
+ va_i vb_i va vab vb vbb alcove_drivers
Cwva va 0 10f
Cwvb vb 0 10f
Cwsa sa 0 15f
Cwsb sb 0 15f
Cwha ha 0 15f
Cwhb hb 0 15f
Cwpa pa 0 10f
Cwpb pb 0 10f
Cwdp dp 0 10f
Cwds ds 0 5f
Cwdr dr 0 5f

* CTA1 OUTPUTS
* DC levels from the deck through 250 kOhm with 1 pF each (CTA1's closed-loop output)
Vop ops 0 {outp_level}
Von ons 0 {outn_level}
Rop ops outp 250k
Ron ons outn 250k
Cop outp 0 1p
Con outn 0 1p

* DOWNCONVERTER AND LINES
* 18 fF of wire on each precharge line
Xdc vdda 0 vcm outp outn pcp pcn ds dsb dp dr alcove_downconv
Clinep pcp 0 18f
Clinen pcn 0 18f

* ARRAY
* The inputs sit at the matching input, (OUTP - OUTN)/35, through 100 kOhm a
* side, so the bottom plates start each precharge where the macro leaves them.
Vip inps 0 {vcm + (outp_level - outn_level)/70}
Vin inns 0 {vcm - (outp_level - outn_level)/70}
Rip inps inp 100k
Rin inns inn 100k
Xarr 0 inp inn xp xn pcp pcn sa pa ha sb pb hb dp trim trim trim trim vcm va vb alcove_array

* CTA1 INPUT PLATES
XCLP vg xp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m=10
XCLN vg xn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m=10
XSLP xp 0 vcm 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSLN xn 0 vcm 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cinwp xp 0 6f
Cinwn xn 0 6f

* START
* Lines, precharge capacitors and CTA1's input plates on VCM, outputs at their levels.
.ic v(pcp)={vcm} v(pcn)={vcm} v(xarr.pc2p)={vcm} v(xarr.pc3p)={vcm} v(xarr.pc2n)={vcm} v(xarr.pc3n)={vcm}
.ic v(xp)={vcm} v(xn)={vcm} v(outp)={outp_level} v(outn)={outn_level}

.save v(pcp) v(pcn) v(outp) v(outn) v(vddd)

* SOLVER
* At ngspice's default reltol of 1e-3 the series gates' turn-off left 1.4 to 2.4 mV on the
* floating string, varying with where the time steps fell on the DS edge, so the line
* scattered by up to 1.35 mV from one refresh to the next. KLU gives the same solution
* as the default solver in about half the time.
.options reltol=1e-4 klu

.control
set err_max = 0
set rel_max = 0
set cm_max = 0
set frames_max = 0

foreach code 0 15
  if $code > 0
    alterparam trim_high = 1
    reset
  end

  * Without a maximum step ngspice holds every step to the 2 ns print step,
  * though nothing moves between the phase edges. At 100 ns the settled line
  * stays within 0.08 mV of a run with 2 ns steps at reltol 1e-5.
  tran 2n 36u 0 100n

  let fs = 0.175
  let tol = 0.01*fs
  let ndp = 7
  let tsample = vector(ndp)*5u + 1u + 7*625n - 10n
  let line = v(pcp) - v(pcn)
  let ideal = (v(outp) - v(outn))/4
  let cm = (v(pcp) + v(pcn))/2 - 0.45

  * Sample the line 10 ns before the end of every DP phase.
  let dline = vector(ndp)
  let k = 0
  while k < ndp
    let tk = tsample[k]
    meas tran dk find line at=$&tk
    let dline[k] = dk
    let k = k + 1
  end
  meas tran ifinal find ideal at=$&tk
  meas tran cmfinal find cm at=$&tk

  * Error of the settled line, in % of full scale and, where the outputs
  * differ, in % of the ideal line
  let err = 100*abs(dk - ifinal)/fs
  if err > $err_max
    set err_max = $&err
  end
  if abs(ifinal) > tol
    let rel = 100*abs(dk - ifinal)/abs(ifinal)
    if rel > $rel_max
      set rel_max = $&rel
    end
  end
  let cma = abs(cmfinal)
  if cma > $cm_max
    set cm_max = $&cma
  end

  * Settling: frames from the first DS to the DP end after which the line
  * stays within 1% of full scale of its final value
  let last_out = -1
  let k = 0
  while k < ndp
    if abs(dline[k] - dk) > tol
      let last_out = k
    end
    let k = k + 1
  end
  let frames = ((last_out + 1)*5 + 4.375)/10
  if frames > $frames_max
    set frames_max = $&frames
  end
  echo "code $code: line $&dk V, ideal $&ifinal V, error $&err % of full scale, $&frames frames"
end

let cm_mv = 1000*$cm_max
echo "line_err_pct = $err_max"
if abs(ifinal) > tol
  echo "line_err_rel_pct = $rel_max"
end
echo "frames_1pct = $frames_max"
echo "line_cm_mv = $&cm_mv"
.endc
