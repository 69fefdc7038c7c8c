alcove_downconv line accuracy and settling from its own drivers

.param tc = 625n
.param t0 = 1u
.param tedge = 2n
.param vcm = 0.45

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vcm vcm 0 {vcm}

* PHASE SOURCES
* DS in cycles 3, 4, 11 and 12, DP in cycles 6 and 14, DR in cycles 1 and 9
* of each 10 us frame,
* 2 ns edges through 1 kOhm.
Vds ds_s 0 pulse(0 {vddd} {t0+3*tc} {tedge} {tedge} {2*tc} 5u)
Vdp dp_s 0 pulse(0 {vddd} {t0+6*tc} {tedge} {tedge} {1*tc} 5u)
Vdr dr_s 0 pulse(0 {vddd} {t0+1*tc} {tedge} {tedge} {1*tc} 5u)
Rds ds_s ds_i 1k
Rdp dp_s dp_i 1k
Rdr dr_s dr_i 1k

* CASES
* Each case has its own drivers, downconverter and CTA1 stand-in: a DC level
* through 250 kOhm with 1 pF to ground on each output. The array's precharge
* capacitors hang on each line through an NMOS switch closed during DP.

* 1: OUTP = 1.15 V, OUTN = 0.45 V
Xdrv1 vdda 0 0 0 0 0 0 0 ds_i dp_i dr_i 0 0
+ sa1 sab1 pa1 pab1 ha1 hab1 sb1 sbb1 pb1 pbb1 hb1 hbb1
+ ds1 dsb1 dp1 dpb1 dr1 drb1 rst1 rstb1 en1 enb1 alcove_drivers
Cwds1 ds1 0 20f
Cwdsb1 dsb1 0 20f
Cwdp1 dp1 0 135f
Vop1 ops1 0 1.15
Von1 ons1 0 0.45
Rop1 ops1 outp1 250k
Ron1 ons1 outn1 250k
Cop1 outp1 0 1p
Con1 outn1 0 1p
Xdc1 vdda 0 vcm outp1 outn1 pcp1 pcn1 ds1 dsb1 dp1 dr1 alcove_downconv
Xsp1 pcp1 dp1 cpp1 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsn1 pcn1 dp1 cpn1 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cpp1 cpp1 0 100f
Cpn1 cpn1 0 100f

* 2: OUTP = 0.45 V, OUTN = 1.15 V
Xdrv2 vdda 0 0 0 0 0 0 0 ds_i dp_i dr_i 0 0
+ sa2 sab2 pa2 pab2 ha2 hab2 sb2 sbb2 pb2 pbb2 hb2 hbb2
+ ds2 dsb2 dp2 dpb2 dr2 drb2 rst2 rstb2 en2 enb2 alcove_drivers
Cwds2 ds2 0 20f
Cwdsb2 dsb2 0 20f
Cwdp2 dp2 0 135f
Vop2 ops2 0 0.45
Von2 ons2 0 1.15
Rop2 ops2 outp2 250k
Ron2 ons2 outn2 250k
Cop2 outp2 0 1p
Con2 outn2 0 1p
Xdc2 vdda 0 vcm outp2 outn2 pcp2 pcn2 ds2 dsb2 dp2 dr2 alcove_downconv
Xsp2 pcp2 dp2 cpp2 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsn2 pcn2 dp2 cpn2 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cpp2 cpp2 0 100f
Cpn2 cpn2 0 100f

* 3: OUTP = 1.0 V, OUTN = 0.6 V
Xdrv3 vdda 0 0 0 0 0 0 0 ds_i dp_i dr_i 0 0
+ sa3 sab3 pa3 pab3 ha3 hab3 sb3 sbb3 pb3 pbb3 hb3 hbb3
+ ds3 dsb3 dp3 dpb3 dr3 drb3 rst3 rstb3 en3 enb3 alcove_drivers
Cwds3 ds3 0 20f
Cwdsb3 dsb3 0 20f
Cwdp3 dp3 0 135f
Vop3 ops3 0 1.0
Von3 ons3 0 0.6
Rop3 ops3 outp3 250k
Ron3 ons3 outn3 250k
Cop3 outp3 0 1p
Con3 outn3 0 1p
Xdc3 vdda 0 vcm outp3 outn3 pcp3 pcn3 ds3 dsb3 dp3 dr3 alcove_downconv
Xsp3 pcp3 dp3 cpp3 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsn3 pcn3 dp3 cpn3 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cpp3 cpp3 0 100f
Cpn3 cpn3 0 100f

* 4: OUTP = 0.6 V, OUTN = 1.0 V
Xdrv4 vdda 0 0 0 0 0 0 0 ds_i dp_i dr_i 0 0
+ sa4 sab4 pa4 pab4 ha4 hab4 sb4 sbb4 pb4 pbb4 hb4 hbb4
+ ds4 dsb4 dp4 dpb4 dr4 drb4 rst4 rstb4 en4 enb4 alcove_drivers
Cwds4 ds4 0 20f
Cwdsb4 dsb4 0 20f
Cwdp4 dp4 0 135f
Vop4 ops4 0 0.6
Von4 ons4 0 1.0
Rop4 ops4 outp4 250k
Ron4 ons4 outn4 250k
Cop4 outp4 0 1p
Con4 outn4 0 1p
Xdc4 vdda 0 vcm outp4 outn4 pcp4 pcn4 ds4 dsb4 dp4 dr4 alcove_downconv
Xsp4 pcp4 dp4 cpp4 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsn4 pcn4 dp4 cpn4 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cpp4 cpp4 0 100f
Cpn4 cpn4 0 100f

* 5: OUTP = 0.8 V, OUTN = 0.8 V
Xdrv5 vdda 0 0 0 0 0 0 0 ds_i dp_i dr_i 0 0
+ sa5 sab5 pa5 pab5 ha5 hab5 sb5 sbb5 pb5 pbb5 hb5 hbb5
+ ds5 dsb5 dp5 dpb5 dr5 drb5 rst5 rstb5 en5 enb5 alcove_drivers
Cwds5 ds5 0 20f
Cwdsb5 dsb5 0 20f
Cwdp5 dp5 0 135f
Vop5 ops5 0 0.8
Von5 ons5 0 0.8
Rop5 ops5 outp5 250k
Ron5 ons5 outn5 250k
Cop5 outp5 0 1p
Con5 outn5 0 1p
Xdc5 vdda 0 vcm outp5 outn5 pcp5 pcn5 ds5 dsb5 dp5 dr5 alcove_downconv
Xsp5 pcp5 dp5 cpp5 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsn5 pcn5 dp5 cpn5 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cpp5 cpp5 0 100f
Cpn5 cpn5 0 100f

* START
* Lines and precharge capacitors on VCM, outputs at their levels.
.ic v(pcp1)={vcm} v(pcn1)={vcm} v(cpp1)={vcm} v(cpn1)={vcm} v(pcp2)={vcm} v(pcn2)={vcm} v(cpp2)={vcm} v(cpn2)={vcm} v(pcp3)={vcm} v(pcn3)={vcm} v(cpp3)={vcm} v(cpn3)={vcm} v(pcp4)={vcm} v(pcn4)={vcm} v(cpp4)={vcm} v(cpn4)={vcm} v(pcp5)={vcm} v(pcn5)={vcm} v(cpp5)={vcm} v(cpn5)={vcm}
.ic v(outp1)=1.15 v(outn1)=0.45 v(outp2)=0.45 v(outn2)=1.15 v(outp3)=1.0 v(outn3)=0.6 v(outp4)=0.6 v(outn4)=1.0 v(outp5)=0.8 v(outn5)=0.8

.save v(pcp1) v(pcn1) v(outp1) v(outn1) v(pcp2) v(pcn2) v(outp2) v(outn2) v(pcp3) v(pcn3) v(outp3) v(outn3) v(pcp4) v(pcn4) v(outp4) v(outn4) v(pcp5) v(pcn5) v(outp5) v(outn5)

.control
tran 2n 31u
let fs = 0.175
let tol = 0.01*fs
let err_max = 0
let err_1v0 = 0
let cm_max = 0
let frames_max = 0

* Sample each line pair 10 ns before the end of every DP phase.
let ndp = 6
let tsample = vector(ndp)*5u + 1u + 7*625n - 10n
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
  if err > err_max
    let err_max = err
  end
  if $case > 2
    if $case < 5
      if err > err_1v0
        let err_1v0 = err
      end
    end
  end
  if abs(cmfinal) > cm_max
    let cm_max = abs(cmfinal)
  end

  * Settling: frames from the first DS to the DP end after which the line stays
  * within 1% of full scale of its final value
  let last_out = -1
  let k = 0
  while k < ndp
    if abs(dline[k] - dk) > tol
      let last_out = k
    end
    let k = k + 1
  end
  let frames = ((last_out + 1)*5 + 4.375)/10
  if frames > frames_max
    let frames_max = frames
  end
  echo "case $case: line $&dk V, ideal $&ifinal V, error $&err % of full scale"
end
let cm_mv = 1000*cm_max
echo "line_err_pct = $&err_max"
echo "err_1v0_pct = $&err_1v0"
echo "frames_1pct = $&frames_max"
echo "line_cm_mv = $&cm_mv"
.endc
.end
