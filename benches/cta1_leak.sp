CTA1 leakage and drift of the floating gates and tail gate after reset

.options gmin=1e-15
.include $ROOT/benches/wake_edges.inc

* SUPPLY AND CONTROLS
* EN_A and RST as the sequencer wakes the macro, and the first hold from E27
VDDA vdda 0 {vdd}
VENB enbs 0 dc 0 pwl(0 {vdd} {t_power} {vdd} {t_power+t_ramp} 0)
RENB enbs enb 1k
VRST rsts 0 dc 0 pwl(0 0 {t_power} 0 {t_power+t_ramp} {vdd} {t_reset_end} {vdd} {t_reset_end+t_ramp} 0)
RRST rsts rst 1k
VRSTB rstbs 0 dc {vdd} pwl(0 {vdd} {t_power} {vdd} {t_power+t_ramp} 0 {t_reset_end} 0 {t_reset_end+t_ramp} {vdd})
RRSTB rstbs rstb 1k
VHOLD holds 0 dc {vdd} pwl(0 0 {t_hold} 0 {t_hold+t_ramp} {vdd})
RHOLD holds hold 1k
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
VDTP dtp0 0 0.45
VDTN dtn0 0 0.45
XSP1 dtp0 sp1 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
XSP2 sp1 sp2 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
XSP3 sp2 dtp sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
XHP inp hold dtp 0 sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN1 dtn0 sn1 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
XSN2 sn1 sn2 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
XSN3 sn2 dtn sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
XHN inn hold dtn 0 sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
CBP1 sp1 0 19f ; estimated wire load, bottom plates
CBP2 sp2 0 19f ; estimated wire load, bottom plates
CBN1 sn1 0 19f ; estimated wire load, bottom plates
CBN2 sn2 0 19f ; estimated wire load, bottom plates
RDP1 sp1 vcm 1e15
RDP2 sp2 vcm 1e15
RDN1 sn1 vcm 1e15
RDN2 sn2 vcm 1e15
* The stack is sampled again from the pins in every frame, which holds its top near its level
* like 0.67 pF at 100 kHz. Without it the input plates drift on their own leakage and move the
* gates through Cin.
RDTP dtp vcm 15Meg
RDTN dtn vcm 15Meg
RDIP inp vcm 1e15
RDIN inn vcm 1e15

* OUTPUT LOADS
* The ADC's 1 pF a side, alcove_top's wire loads and the downconverter. The string starts in
* its parallel phase and stays in series from E20.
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
VPRP outp fbp 0
VPRN outn fbn 0

* HOLDS
* Each floating node and each output is tied through 1 TH to a source set to its value after
* reset. The inductors carry nothing in the transient, so in the operating point each gate's
* source takes exactly that node's leakage. For the capacitance the inductors drop to 1 nH.
VHCMS hcm 0 dc 0 ac 0
VHNA hna 0 dc 0 ac 0
VHNB hnb 0 dc 0 ac 0
VHPA hpa 0 dc 0 ac 0
VHPB hpb 0 dc 0 ac 0
LHCMS xdut.cms hcm 1T
LHNA xdut.gna hna 1T
LHNB xdut.gnb hnb 1T
LHPA xdut.gpa hpa 1T
LHPB xdut.gpb hpb 1T
VHOP hop 0 dc 0
VHON hon 0 dc 0
LHOP outp hop 1T
LHON outn hon 1T

.save v(outp) v(outn) v(xdut.cms) v(xdut.gna) v(xdut.gnb) v(xdut.gpa) v(xdut.gpb)
.save i(vhcms) i(vhna) i(vhnb) i(vhpa) i(vhpb)

.control
* WAKE, RESET AND FIRST HOLD
tran 10n $&t_hold_end 0 0.5u
let voc = (v(outp)+v(outn))/2
let vod = v(outp)-v(outn)
meas tran ocm find voc at=$&t_read
meas tran od find vod at=$&t_read
let od_mv = 1000*od
echo "ocm_v = $&ocm"
echo "od_mv = $&od_mv"

* LEAKAGE AT THE STATE AFTER RESET
meas tran hcm find v(xdut.cms) at=$&t_read
meas tran hna find v(xdut.gna) at=$&t_read
meas tran hnb find v(xdut.gnb) at=$&t_read
meas tran hpa find v(xdut.gpa) at=$&t_read
meas tran hpb find v(xdut.gpb) at=$&t_read
alter vhcms dc = $&hcm
alter vhna dc = $&hna
alter vhnb dc = $&hnb
alter vhpa dc = $&hpa
alter vhpb dc = $&hpb
meas tran hop find v(outp) at=$&t_read
meas tran hon find v(outn) at=$&t_read
alter vhop dc = $&hop
alter vhon dc = $&hon
op
let leak_cms = i(vhcms)
let leak_na = i(vhna)
let leak_nb = i(vhnb)
let leak_pa = i(vhpa)
let leak_pb = i(vhpb)
set opplot = $curplot

* NODE CAPACITANCE AT 1 KHZ, EVERY OTHER NODE HELD
alter lhcms = 1n
alter lhna = 1n
alter lhnb = 1n
alter lhpa = 1n
alter lhpb = 1n
alter lhop = 1n
alter lhon = 1n
foreach node cms na nb pa pb
  alter vh$node acmag = 1
  ac lin 1 1k 1k
  let cap = imag(i(vh$node))/(2*pi*1e3)
  alter vh$node acmag = 0
  let iname = {$opplot}.leak_$node
  let ipa = 1e12*iname
  let cff = -1e15*cap
  let drift = 1000*iname/(-cap)
  echo "leak_pa_$node = $&ipa"
  echo "cap_ff_$node = $&cff"
  echo "drift_mv_1s_$node = $&drift"
end
.endc
.end
