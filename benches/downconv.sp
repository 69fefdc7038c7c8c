alcove_downconv line accuracy and settling from its own drivers, into the array's precharge capacitors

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
* Every TRIM pin of every case on one source: code 0, then code 15 in the second run.
.param trim_high = 0
Vtrim trim_s 0 {vddd*trim_high}
Rtrim trim_s trim 10k

* CTA1 GATE LEVEL
* the virtual ground behind Cin, as in the array testbench
Vvg vg_s 0 0.5
Rvg vg_s vg 1k

* CASES
* Each case has its own drivers, downconverter, array and CTA1 stand-in. OUTP
* and OUTN are DC levels through 250 kOhm with 1 pF each (CTA1's closed-loop
* output). The array's inputs sit at the matching input, (OUTP - OUTN)/35,
* through 100 kOhm a side, so its bottom plates start each precharge where the
* macro leaves them. Each precharge line has 18 fF of wire.

* 1: OUTP = 1.15 V, OUTN = 0.45 V
Xdrv1 vdda 0 sa_i pa_i ha_i sb_i pb_i hb_i ds_i dp_i dr_i 0 0
+ sa1 sab1 pa1 pab1 ha1 hab1 sb1 sbb1 pb1 pbb1 hb1 hbb1
+ ds1 dsb1 dp1 dpb1 dr1 drb1 rst1 rstb1 en1 enb1
+ va_i vb_i va1 vab1 vb1 vbb1 alcove_drivers
Cwva1 va1 0 10f
Cwvb1 vb1 0 10f
Cwsa1 sa1 0 15f
Cwsb1 sb1 0 15f
Cwha1 ha1 0 15f
Cwhb1 hb1 0 15f
Cwpa1 pa1 0 10f
Cwpb1 pb1 0 10f
Cwdp1 dp1 0 10f
Cwds1 ds1 0 5f
Cwdr1 dr1 0 5f
Vop1 ops1 0 1.15
Von1 ons1 0 0.45
Rop1 ops1 outp1 250k
Ron1 ons1 outn1 250k
Cop1 outp1 0 1p
Con1 outn1 0 1p
Xdc1 vdda 0 vcm outp1 outn1 pcp1 pcn1 ds1 dsb1 dp1 dr1 alcove_downconv
Clinep1 pcp1 0 18f
Clinen1 pcn1 0 18f
Vip1 inps1 0 {vcm + 0.01}
Vin1 inns1 0 {vcm - 0.01}
Rip1 inps1 inp1 100k
Rin1 inns1 inn1 100k
Xarr1 0 inp1 inn1 xp1 xn1 pcp1 pcn1 sa1 pa1 ha1 sb1 pb1 hb1 dp1 trim trim trim trim vcm va1 vb1 alcove_array
XCLP1 vg xp1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m=10
XCLN1 vg xn1 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m=10
XSLP1 xp1 0 vcm 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSLN1 xn1 0 vcm 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cinwp1 xp1 0 6f
Cinwn1 xn1 0 6f

* 2: OUTP = 0.45 V, OUTN = 1.15 V
Xdrv2 vdda 0 sa_i pa_i ha_i sb_i pb_i hb_i ds_i dp_i dr_i 0 0
+ sa2 sab2 pa2 pab2 ha2 hab2 sb2 sbb2 pb2 pbb2 hb2 hbb2
+ ds2 dsb2 dp2 dpb2 dr2 drb2 rst2 rstb2 en2 enb2
+ va_i vb_i va2 vab2 vb2 vbb2 alcove_drivers
Cwva2 va2 0 10f
Cwvb2 vb2 0 10f
Cwsa2 sa2 0 15f
Cwsb2 sb2 0 15f
Cwha2 ha2 0 15f
Cwhb2 hb2 0 15f
Cwpa2 pa2 0 10f
Cwpb2 pb2 0 10f
Cwdp2 dp2 0 10f
Cwds2 ds2 0 5f
Cwdr2 dr2 0 5f
Vop2 ops2 0 0.45
Von2 ons2 0 1.15
Rop2 ops2 outp2 250k
Ron2 ons2 outn2 250k
Cop2 outp2 0 1p
Con2 outn2 0 1p
Xdc2 vdda 0 vcm outp2 outn2 pcp2 pcn2 ds2 dsb2 dp2 dr2 alcove_downconv
Clinep2 pcp2 0 18f
Clinen2 pcn2 0 18f
Vip2 inps2 0 {vcm + -0.01}
Vin2 inns2 0 {vcm - -0.01}
Rip2 inps2 inp2 100k
Rin2 inns2 inn2 100k
Xarr2 0 inp2 inn2 xp2 xn2 pcp2 pcn2 sa2 pa2 ha2 sb2 pb2 hb2 dp2 trim trim trim trim vcm va2 vb2 alcove_array
XCLP2 vg xp2 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m=10
XCLN2 vg xn2 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m=10
XSLP2 xp2 0 vcm 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSLN2 xn2 0 vcm 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cinwp2 xp2 0 6f
Cinwn2 xn2 0 6f

* 3: OUTP = 1.0 V, OUTN = 0.6 V
Xdrv3 vdda 0 sa_i pa_i ha_i sb_i pb_i hb_i ds_i dp_i dr_i 0 0
+ sa3 sab3 pa3 pab3 ha3 hab3 sb3 sbb3 pb3 pbb3 hb3 hbb3
+ ds3 dsb3 dp3 dpb3 dr3 drb3 rst3 rstb3 en3 enb3
+ va_i vb_i va3 vab3 vb3 vbb3 alcove_drivers
Cwva3 va3 0 10f
Cwvb3 vb3 0 10f
Cwsa3 sa3 0 15f
Cwsb3 sb3 0 15f
Cwha3 ha3 0 15f
Cwhb3 hb3 0 15f
Cwpa3 pa3 0 10f
Cwpb3 pb3 0 10f
Cwdp3 dp3 0 10f
Cwds3 ds3 0 5f
Cwdr3 dr3 0 5f
Vop3 ops3 0 1.0
Von3 ons3 0 0.6
Rop3 ops3 outp3 250k
Ron3 ons3 outn3 250k
Cop3 outp3 0 1p
Con3 outn3 0 1p
Xdc3 vdda 0 vcm outp3 outn3 pcp3 pcn3 ds3 dsb3 dp3 dr3 alcove_downconv
Clinep3 pcp3 0 18f
Clinen3 pcn3 0 18f
Vip3 inps3 0 {vcm + 0.00571429}
Vin3 inns3 0 {vcm - 0.00571429}
Rip3 inps3 inp3 100k
Rin3 inns3 inn3 100k
Xarr3 0 inp3 inn3 xp3 xn3 pcp3 pcn3 sa3 pa3 ha3 sb3 pb3 hb3 dp3 trim trim trim trim vcm va3 vb3 alcove_array
XCLP3 vg xp3 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m=10
XCLN3 vg xn3 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m=10
XSLP3 xp3 0 vcm 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSLN3 xn3 0 vcm 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cinwp3 xp3 0 6f
Cinwn3 xn3 0 6f

* 4: OUTP = 0.6 V, OUTN = 1.0 V
Xdrv4 vdda 0 sa_i pa_i ha_i sb_i pb_i hb_i ds_i dp_i dr_i 0 0
+ sa4 sab4 pa4 pab4 ha4 hab4 sb4 sbb4 pb4 pbb4 hb4 hbb4
+ ds4 dsb4 dp4 dpb4 dr4 drb4 rst4 rstb4 en4 enb4
+ va_i vb_i va4 vab4 vb4 vbb4 alcove_drivers
Cwva4 va4 0 10f
Cwvb4 vb4 0 10f
Cwsa4 sa4 0 15f
Cwsb4 sb4 0 15f
Cwha4 ha4 0 15f
Cwhb4 hb4 0 15f
Cwpa4 pa4 0 10f
Cwpb4 pb4 0 10f
Cwdp4 dp4 0 10f
Cwds4 ds4 0 5f
Cwdr4 dr4 0 5f
Vop4 ops4 0 0.6
Von4 ons4 0 1.0
Rop4 ops4 outp4 250k
Ron4 ons4 outn4 250k
Cop4 outp4 0 1p
Con4 outn4 0 1p
Xdc4 vdda 0 vcm outp4 outn4 pcp4 pcn4 ds4 dsb4 dp4 dr4 alcove_downconv
Clinep4 pcp4 0 18f
Clinen4 pcn4 0 18f
Vip4 inps4 0 {vcm + -0.00571429}
Vin4 inns4 0 {vcm - -0.00571429}
Rip4 inps4 inp4 100k
Rin4 inns4 inn4 100k
Xarr4 0 inp4 inn4 xp4 xn4 pcp4 pcn4 sa4 pa4 ha4 sb4 pb4 hb4 dp4 trim trim trim trim vcm va4 vb4 alcove_array
XCLP4 vg xp4 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m=10
XCLN4 vg xn4 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m=10
XSLP4 xp4 0 vcm 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSLN4 xn4 0 vcm 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cinwp4 xp4 0 6f
Cinwn4 xn4 0 6f

* 5: OUTP = 0.8 V, OUTN = 0.8 V
Xdrv5 vdda 0 sa_i pa_i ha_i sb_i pb_i hb_i ds_i dp_i dr_i 0 0
+ sa5 sab5 pa5 pab5 ha5 hab5 sb5 sbb5 pb5 pbb5 hb5 hbb5
+ ds5 dsb5 dp5 dpb5 dr5 drb5 rst5 rstb5 en5 enb5
+ va_i vb_i va5 vab5 vb5 vbb5 alcove_drivers
Cwva5 va5 0 10f
Cwvb5 vb5 0 10f
Cwsa5 sa5 0 15f
Cwsb5 sb5 0 15f
Cwha5 ha5 0 15f
Cwhb5 hb5 0 15f
Cwpa5 pa5 0 10f
Cwpb5 pb5 0 10f
Cwdp5 dp5 0 10f
Cwds5 ds5 0 5f
Cwdr5 dr5 0 5f
Vop5 ops5 0 0.8
Von5 ons5 0 0.8
Rop5 ops5 outp5 250k
Ron5 ons5 outn5 250k
Cop5 outp5 0 1p
Con5 outn5 0 1p
Xdc5 vdda 0 vcm outp5 outn5 pcp5 pcn5 ds5 dsb5 dp5 dr5 alcove_downconv
Clinep5 pcp5 0 18f
Clinen5 pcn5 0 18f
Vip5 inps5 0 {vcm + 0}
Vin5 inns5 0 {vcm - 0}
Rip5 inps5 inp5 100k
Rin5 inns5 inn5 100k
Xarr5 0 inp5 inn5 xp5 xn5 pcp5 pcn5 sa5 pa5 ha5 sb5 pb5 hb5 dp5 trim trim trim trim vcm va5 vb5 alcove_array
XCLP5 vg xp5 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m=10
XCLN5 vg xn5 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 m=10
XSLP5 xp5 0 vcm 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSLN5 xn5 0 vcm 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cinwp5 xp5 0 6f
Cinwn5 xn5 0 6f

* START
* Lines, precharge capacitors and CTA1's input plates on VCM, outputs at their levels.
.ic v(pcp1)={vcm} v(pcn1)={vcm} v(pcp2)={vcm} v(pcn2)={vcm} v(pcp3)={vcm} v(pcn3)={vcm} v(pcp4)={vcm} v(pcn4)={vcm} v(pcp5)={vcm} v(pcn5)={vcm}
.ic v(xarr1.pc2p)={vcm} v(xarr1.pc3p)={vcm} v(xarr1.pc2n)={vcm} v(xarr1.pc3n)={vcm} v(xp1)={vcm} v(xn1)={vcm}
.ic v(xarr2.pc2p)={vcm} v(xarr2.pc3p)={vcm} v(xarr2.pc2n)={vcm} v(xarr2.pc3n)={vcm} v(xp2)={vcm} v(xn2)={vcm}
.ic v(xarr3.pc2p)={vcm} v(xarr3.pc3p)={vcm} v(xarr3.pc2n)={vcm} v(xarr3.pc3n)={vcm} v(xp3)={vcm} v(xn3)={vcm}
.ic v(xarr4.pc2p)={vcm} v(xarr4.pc3p)={vcm} v(xarr4.pc2n)={vcm} v(xarr4.pc3n)={vcm} v(xp4)={vcm} v(xn4)={vcm}
.ic v(xarr5.pc2p)={vcm} v(xarr5.pc3p)={vcm} v(xarr5.pc2n)={vcm} v(xarr5.pc3n)={vcm} v(xp5)={vcm} v(xn5)={vcm}
.ic v(outp1)=1.15 v(outn1)=0.45 v(outp2)=0.45 v(outn2)=1.15 v(outp3)=1.0 v(outn3)=0.6 v(outp4)=0.6 v(outn4)=1.0 v(outp5)=0.8 v(outn5)=0.8

.save v(pcp1) v(pcn1) v(outp1) v(outn1) v(pcp2) v(pcn2) v(outp2) v(outn2) v(pcp3) v(pcn3) v(outp3) v(outn3) v(pcp4) v(pcn4) v(outp4) v(outn4) v(pcp5) v(pcn5) v(outp5) v(outn5) v(vddd)

* SOLVER ACCURACY
* At ngspice's default reltol of 1e-3 the series gates' turn-off left 1.4 to 2.4 mV on the
* floating string, varying with where the time steps fell on the DS edge, so the line
* scattered by up to 1.35 mV from one refresh to the next.
.options reltol=1e-4

.control
set err_max = 0
set err_1v0 = 0
set cm_max = 0
set frames_max = 0

foreach code 0 15
  if $code > 0
    alterparam trim_high = 1
    reset
  end
  tran 2n 36u
  let fs = 0.175
  let tol = 0.01*fs
  let ndp = 7
  let tsample = vector(ndp)*5u + 1u + 7*625n - 10n
  set frames_code = 0

  * Sample each line pair 10 ns before the end of every DP phase.
  foreach case 1 2 3 4 5
    let line = v(pcp$case) - v(pcn$case)
    let ideal = (v(outp$case) - v(outn$case))/4
    let cm = (v(pcp$case) + v(pcn$case))/2 - 0.45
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

    * Error of the settled line against the ideal, in % of full scale
    let err = 100*abs(dk - ifinal)/fs
    if err > $err_max
      set err_max = $&err
    end
    if $case > 2
      if $case < 5
        if err > $err_1v0
          set err_1v0 = $&err
        end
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
    if frames > $frames_code
      set frames_code = $&frames
    end
    echo "code $code case $case: line $&dk V, ideal $&ifinal V, error $&err % of full scale"
  end
  if $frames_code > $frames_max
    set frames_max = $frames_code
  end
  echo "frames_code$code = $frames_code"
end

let cm_mv = 1000*$cm_max
echo "line_err_pct = $err_max"
echo "err_1v0_pct = $err_1v0"
echo "frames_1pct = $frames_max"
echo "line_cm_mv = $&cm_mv"
.endc
.end
