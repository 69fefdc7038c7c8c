CTA1 loop stability, operating point, gain and settling with bias, power-down switches and loads

.include $ROOT/benches/wake_edges.inc

* SOLVER
* KLU: with Sparse 1.3 the run stopped at ff_hot on EN_A's edge ("timestep too
* small") once the downconverter's series NMOS became low-Vt, with the 1 TH
* holds in the matrix. KLU gives the same margins to 0.0002 deg at ff_hot with
* the standard-Vt NMOS (development runs).
.options klu

* SUPPLY AND CONTROLS
* EN_A and RST as the sequencer wakes the macro. The hold closes at E27 and opens at E32, and
* closes again at E43 on the stack's next sample, which is where the settling is read.
.param t_hold_next = {t_hold + 16*t_cycle}
.param t_step = {t_hold_end + 5*t_cycle} ; while stage A samples again
.param t_settle = {t_hold_next + 5*t_cycle - 50n} ; end of that hold's valid window
.param t_stop = {t_hold_next + 16*t_cycle}
.csparam t_settle = {t_settle}
.csparam t_final = {t_stop - t_cycle}
.csparam t_stop = {t_stop}
VDDA vdda 0 {vdd}
VENB enbs 0 dc 0 pwl(0 {vdd} {t_power} {vdd} {t_power+t_ramp} 0)
RENB enbs enb 1k
VRST rsts 0 dc 0 pwl(0 0 {t_power} 0 {t_power+t_ramp} {vdd} {t_reset_end} {vdd} {t_reset_end+t_ramp} 0)
RRST rsts rst 1k
VRSTB rstbs 0 dc {vdd} pwl(0 {vdd} {t_power} {vdd} {t_power+t_ramp} 0 {t_reset_end} 0 {t_reset_end+t_ramp} {vdd})
RRSTB rstbs rstb 1k
VHOLD holds 0 dc {vdd} pwl(0 0 {t_hold} 0 {t_hold+t_ramp} {vdd} {t_hold_end} {vdd} {t_hold_end+t_ramp} 0
+ {t_hold_next} 0 {t_hold_next+t_ramp} {vdd})
RHOLD holds hold 1k
VSA sas 0 dc 0 pwl(0 {vdd} {t_sample_end} {vdd} {t_sample_end+t_ramp} 0)
RSA sas sa 1k
VSER sers 0 dc {vdd} pwl(0 0 {t_series} 0 {t_series+t_ramp} {vdd})
RSER sers ds 1k
VSERB serbs 0 dc 0 pwl(0 {vdd} {t_series} {vdd} {t_series+t_ramp} 0)
RSERB serbs dsb 1k
VPAR pars 0 dc 0 pwl(0 {vdd} {t_parallel_end} {vdd} {t_parallel_end+t_ramp} 0)
RPAR pars dp 1k
VCLR clrs 0 dc 0 pwl(0 0 {t_clear} 0 {t_clear+t_ramp} {vdd} {t_clear_end} {vdd} {t_clear_end+t_ramp} 0)
RCLR clrs dr 1k
VVCM vcms 0 0.45
RVCM vcms vcm 100

* BLOCKS
XPD vdda 0 enb vddb vddc vpb vnb vsu vgp vgn vcp vtl vcmr fbp fbn alcove_pdsw
XB vddb vddc 0 rst vpb vnb vsu vgp vgn vcp vtl vcmr alcove_bias
XDUT vddc 0 inp inn outp outn fbp fbn vcm rst rstb vgp vgn vcp vtl vcmr alcove_cta1

* DTLNA STACK ON EACH INPUT PLATE
* Three 2 pF stage caps in series behind the hold switch. The top plate samples VCM until the
* middle of E24, as stage A does through the wake-up. A 0.245 V differential step while the
* hold is open moves the plates 57% of the way once it closes again.
VDTP dtps 0 dc 0.45 pwl(0 0.45 {t_step} 0.45 {t_step+t_ramp} 0.5725)
VDTN dtns 0 dc 0.45 pwl(0 0.45 {t_step} 0.45 {t_step+t_ramp} 0.3275)
XSP1 dtps sp1 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
XSP2 sp1 sp2 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
XSP3 sp2 dtp sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
XHP inp hold dtp 0 sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSAP dtp sa vcm 0 sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN1 dtns sn1 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
XSN2 sn1 sn2 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
XSN3 sn2 dtn sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
XHN inn hold dtn 0 sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSAN dtn sa vcm 0 sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
CBP1 sp1 0 19f ; estimated wire load, bottom plates
CBP2 sp2 0 19f ; estimated wire load, bottom plates
CBN1 sn1 0 19f ; estimated wire load, bottom plates
CBN2 sn2 0 19f ; estimated wire load, bottom plates

* DC paths for the .ac operating point only: the stack nodes and the input plates have none
* of their own, and these carry no current in the transient.
RDP1 sp1 vcm 1e15
RDP2 sp2 vcm 1e15
RDN1 sn1 vcm 1e15
RDN2 sn2 vcm 1e15
RDTP dtp vcm 1e15
RDTN dtn vcm 1e15
RDIP inp vcm 1e15
RDIN inn vcm 1e15

* OUTPUT LOADS
* The ADC's sampling cap, alcove_top's wire loads and the downconverter. The string starts in
* its parallel phase, which gives each of its nodes a level, and stays in series from E20. The
* 1 POhm resistors are its DC paths for the .ac.
CADCP outp 0 1p
CADCN outn 0 1p
CW_OUTP outp 0 20f
CW_OUTN outn 0 20f
XDC vdda 0 vcm outp outn vcm vcm ds dsb dp dr alcove_downconv
RDT1 xdc.t1 vcm 1e15
RDT2 xdc.t2 vcm 1e15
RDT3 xdc.t3 vcm 1e15
RDT4 xdc.t4 vcm 1e15
RDT5 xdc.t5 vcm 1e15
RDT6 xdc.t6 vcm 1e15
RDT7 xdc.t7 vcm 1e15
RDT8 xdc.t8 vcm 1e15
RDM1 xdc.m1 vcm 1e15
RDM2 xdc.m2 vcm 1e15
RDM3 xdc.m3 vcm 1e15
RDM4 xdc.m4 vcm 1e15

* LOOP PROBES
* A probe sits between each output and its feedback plates (Tian's double injection). For .ac the
* floating nodes are held at their values in the first valid window by 1 TH inductors, which are
* open above 1 Hz and carry no current during the transient.
VPRP outp fbp dc 0 ac 0
VPRN outn fbn dc 0 ac 0
IINP 0 fbp dc 0 ac 0
IINN 0 fbn dc 0 ac 0
VHFP hfp 0 dc 0
VHFN hfn 0 dc 0
VHCM hcm 0 dc 0
VHNA hna 0 dc 0
VHNB hnb 0 dc 0
VHPA hpa 0 dc 0
VHPB hpb 0 dc 0
LHFP fbp hfp 1T
LHFN fbn hfn 1T
LHCM xdut.cms hcm 1T
LHNA xdut.gna hna 1T
LHNB xdut.gnb hnb 1T
LHPA xdut.gpa hpa 1T
LHPB xdut.gpb hpb 1T

.save i(vprp) i(vprn) v(vdda) v(outp) v(outn) v(inp) v(inn) v(vcmr) i(vdda) v(xdut.cms) v(xdut.gna) v(xdut.gnb) v(xdut.gpa) v(xdut.gpb) v(fbp) v(fbn)
.save @m.xdut.xmnia.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmpia.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xmnib.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmpib.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xmt.msky130_fd_pr__nfet_01v8[id]

.control
* WAKE, RESET, NEXT SAMPLE
tran 5n $&t_stop
let vod = v(outp)-v(outn)
let voc = (v(outp)+v(outn))/2
let vid = v(inp)-v(inn)
meas tran ocm avg voc from=$&t_window to=$&t_read
meas tran odiff0 avg vod from=$&t_window to=$&t_read
meas tran odiff1 avg vod from=$&t_final to=$&t_stop
meas tran idiff0 avg vid from=$&t_window to=$&t_read
meas tran idiff1 avg vid from=$&t_final to=$&t_stop
meas tran odiffs find vod at=$&t_settle
meas tran idn avg @m.xdut.xmnia.msky130_fd_pr__nfet_01v8[id] from=$&t_window to=$&t_read
meas tran idp avg @m.xdut.xmpia.msky130_fd_pr__pfet_01v8[id] from=$&t_window to=$&t_read
meas tran idt avg @m.xdut.xmt.msky130_fd_pr__nfet_01v8[id] from=$&t_window to=$&t_read
meas tran idd avg i(vdda) from=$&t_window to=$&t_read
let gain = (odiff1-odiff0)/(idiff1-idiff0)
let settle = 100*abs((odiffs-odiff1)/(odiff1-odiff0))
let rst_mv = 1000*odiff0
let id_mn_na = 1e9*idn
let id_mp_na = abs(1e9*idp)
let share_mn = id_mn_na/1000
let share_mp = id_mp_na/1000
let itail_na = 1e9*idt
let idd_ua = -1e6*idd
echo "gain = $&gain"
echo "ocm_v = $&ocm"
echo "rst_step_mv = $&rst_mv"
echo "settle_err_pct = $&settle"
echo "id_mn_na = $&id_mn_na"
echo "id_mp_na = $&id_mp_na"
echo "share_mn = $&share_mn"
echo "share_mp = $&share_mp"
echo "itail_na = $&itail_na"
echo "idd_ua = $&idd_ua"

* HOLD THE STATE AFTER RESET
meas tran vddv find v(vdda) at=$&t_read
set vddval = $&vddv
meas tran hfp find v(fbp) at=$&t_read
meas tran hfn find v(fbn) at=$&t_read
meas tran hcm find v(xdut.cms) at=$&t_read
meas tran hna find v(xdut.gna) at=$&t_read
meas tran hnb find v(xdut.gnb) at=$&t_read
meas tran hpa find v(xdut.gpa) at=$&t_read
meas tran hpb find v(xdut.gpb) at=$&t_read
alter vhfp dc = $&hfp
alter vhfn dc = $&hfn
alter vhcm dc = $&hcm
alter vhna dc = $&hna
alter vhnb dc = $&hnb
alter vhpa dc = $&hpa
alter vhpb dc = $&hpb

* LOOP GAINS, STRING IN SERIES AND PARALLEL, INPUT PLATES DRIVEN AND FLOATING
* The string hangs on the outputs from E28 to E30 of the first hold and is in its parallel
* phase over the valid window, so the margins are the lower of both.
set pm_min = 360
set cm_min = 360
foreach ds 1 0
  if $ds = 1
    alter vser dc = $vddval
    alter vserb dc = 0
    alter vpar dc = 0
  else
    alter vser dc = 0
    alter vserb dc = $vddval
    alter vpar dc = $vddval
  end
  foreach hold 1 0
    if $hold = 1
      alter vhold dc = $vddval
    else
      alter vhold dc = 0
    end
    foreach mode 0 180
      alter iinp acmag = 0
      alter iinn acmag = 0
      alter vprp acmag = 1
      alter vprn acmag = 1
      alter vprn acphase = $mode
      ac dec 20 100 1g
      let va = v(outp)-v(outn)
      let vb = v(fbp)-v(fbn)
      if $mode = 0
        let va = v(outp)+v(outn)
        let vb = v(fbp)+v(fbn)
      end
      let tv = -va/vb
      set p1 = $curplot
      alter vprp acmag = 0
      alter vprn acmag = 0
      alter iinp acmag = 1
      alter iinn acmag = 1
      alter iinn acphase = $mode
      ac dec 20 100 1g
      let ip = i(vprp)-i(vprn)
      if $mode = 0
        let ip = i(vprp)+i(vprn)
      end
      let ti = -ip/(2+ip)
      let tv = {$p1}.tv
      let tl = (tv*ti-1)/(tv+ti+2)
      let tm = mag(tl)
      let tp = 180/pi*cph(tl)
      let f = real(frequency)
      let n = length(tm)
      let k = 0
      let pm = 0
      let fc = 0
      while k < n-1
        if tm[k] >= 1
          if tm[k+1] < 1
            let x = (ln(tm[k]))/(ln(tm[k])-ln(tm[k+1]))
            let pm = 180+tp[k]+x*(tp[k+1]-tp[k])
            let fc = f[k]*exp(x*ln(f[k+1]/f[k]))
          end
        end
        let k = k+1
      end
      let lg = tm[6]
      let fk = fc/1000
      if $mode = 180
        echo "dm_pm_hold{$hold}_ds{$ds} = $&pm"
        echo "dm_fc_khz_hold{$hold}_ds{$ds} = $&fk"
        echo "loop_gain_1k_hold{$hold}_ds{$ds} = $&lg"
        if pm < $pm_min
          set pm_min = $&pm
        end
      else
        echo "cm_pm_hold{$hold}_ds{$ds} = $&pm"
        echo "cm_fc_khz_hold{$hold}_ds{$ds} = $&fk"
        if pm < $cm_min
          set cm_min = $&pm
        end
      end
    end
  end
end
echo "pm_deg = $pm_min"
echo "cm_pm_deg = $cm_min"
.endc
.end
