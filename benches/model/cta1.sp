CTA1 for the model: transfer sweep, noise, leakage and input capacitance after reset

* The model fills in the corner's header and cells, and the project root.
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/benches/wake_edges.inc"
.options sparse

* SUPPLY AND CONTROLS
* EN_A and RST as the sequencer wakes the macro, and the first hold from E27
VDDA vdda 0 {vdd}
VENB enb_s 0 dc 0 pwl(0 {vdd} {t_power} {vdd} {t_power+t_ramp} 0)
RENB enb_s enb 1k
VRST rst_s 0 dc 0 pwl(0 0 {t_power} 0 {t_power+t_ramp} {vdd} {t_reset_end} {vdd} {t_reset_end+t_ramp} 0)
RRST rst_s rst 1k
VRSTB rstb_s 0 dc {vdd} pwl(0 {vdd} {t_power} {vdd} {t_power+t_ramp} 0 {t_reset_end} 0 {t_reset_end+t_ramp} {vdd})
RRSTB rstb_s rstb 1k
VHOLD hold_s 0 dc {vdd} pwl(0 0 {t_hold} 0 {t_hold+t_ramp} {vdd})
RHOLD hold_s hold 1k
VSA sa_s 0 dc 0 pwl(0 {vdd} {t_sample_end} {vdd} {t_sample_end+t_ramp} 0)
RSA sa_s sa 1k
VSER ds_s 0 dc {vdd} pwl(0 0 {t_series} 0 {t_series+t_ramp} {vdd})
RSER ds_s ds 1k
VSERB dsb_s 0 dc 0 pwl(0 {vdd} {t_series} {vdd} {t_series+t_ramp} 0)
RSERB dsb_s dsb 1k
VPAR dp_s 0 dc 0 pwl(0 {vdd} {t_parallel_end} {vdd} {t_parallel_end+t_ramp} 0)
RPAR dp_s dp 1k
VCLR dr_s 0 dc 0 pwl(0 0 {t_clear} 0 {t_clear+t_ramp} {vdd} {t_clear_end} {vdd} {t_clear_end+t_ramp} 0)
RCLR dr_s dr 1k
VVCM vcm_s 0 0.45
RVCM vcm_s vcm 100

* BLOCKS
XPD vdda 0 enb vddb vddc vpb vnb vsu vgp vgn vcp vtl vcmr outp outn alcove_pdsw
XB vddb vddc 0 rst vpb vnb vsu vgp vgn vcp vtl vcmr alcove_bias
XDUT vddc 0 inp inn outp outn outp outn vcm rst rstb vgp vgn vcp vtl vcmr alcove_cta1

* DTLNA OUTPUT
* A held stage: three 2 pF units in series behind its hold switch, from a
* differential source around VCM. Its top plate samples VCM until the middle of
* E24, as stage A does through the wake-up. The sweep is a slow triangle from
* E32, where the first hold would open. Here it stays closed.
.param t_sweep = {t_hold_end}
.csparam t_stop = {t_sweep + 160u}
VSWEEP sweep 0 dc 0 ac 1 pwl(0 0 {t_sweep} 0 {t_sweep+40u} 0.5 {t_sweep+120u} -0.5 {t_sweep+160u} 0)
EDTP dtp_s vcm_ref sweep 0 0.5
EDTN dtn_s vcm_ref sweep 0 -0.5
VREF vcm_ref 0 0.45
XSP1 dtp_s sp1 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
XSP2 sp1 sp2 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
XSP3 sp2 dtp sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
XHP inp hold dtp 0 sky130_fd_pr__nfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSAP dtp sa vcm 0 sky130_fd_pr__nfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN1 dtn_s sn1 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
XSN2 sn1 sn2 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
XSN3 sn2 dtn sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
XHN inn hold dtn 0 sky130_fd_pr__nfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSAN dtn sa vcm 0 sky130_fd_pr__nfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
CBPP1 sp1 0 25f ; bottom plates, as extracted
CBPP2 sp2 0 25f
CBPN1 sn1 0 25f
CBPN2 sn2 0 25f

* OUTPUT LOADS
* The ADC's 1 pF a side, alcove_top's wire loads and the downconverter. The
* string starts in its parallel phase and stays in series from E20.
CADCP outp 0 1p
CADCN outn 0 1p
CW_OUTP outp 0 20f
CW_OUTN outn 0 20f
XDC vdda 0 vcm outp outn vcm vcm ds dsb dp dr alcove_downconv

* HOLDS
* Inductors of 1 TH tie each floating node of CTA1 to a source. They carry
* nothing in the transient, take each node's leakage in the operating point
* once the sources hold the state after reset, and make no noise. The stack,
* the input plates and the downconverter's inner nodes get 1 POhm instead,
* whose noise is four decades below the leakage's at tt.
VHNA hna 0 dc 0
VHNB hnb 0 dc 0
VHPA hpa 0 dc 0
VHPB hpb 0 dc 0
VHCM hcm 0 dc 0
VHOP hop 0 dc 0
VHON hon 0 dc 0
LHNA xdut.gna hna 1T
LHNB xdut.gnb hnb 1T
LHPA xdut.gpa hpa 1T
LHPB xdut.gpb hpb 1T
LHCM xdut.cms hcm 1T
LHOP outp hop 1T
LHON outn hon 1T

RDP1 sp1 vcm 1e15
RDP2 sp2 vcm 1e15
RDN1 sn1 vcm 1e15
RDN2 sn2 vcm 1e15
RDTP dtp vcm 1e15
RDTN dtn vcm 1e15
RDIP inp vcm 1e15
RDIN inn vcm 1e15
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

* PROBES
* current into each floating node, and a differential current into the input plates
ILNA 0 xdut.gna dc 0 ac 0
ILNB 0 xdut.gnb dc 0 ac 0
ILPA 0 xdut.gpa dc 0 ac 0
ILPB 0 xdut.gpb dc 0 ac 0
ILCM 0 xdut.cms dc 0 ac 0
ICIP 0 inp dc 0 ac 0
ICIN 0 inn dc 0 ac 0

.save v(inp) v(inn) v(outp) v(outn) i(vdda) v(xdut.gna) v(xdut.gnb) v(xdut.gpa) v(xdut.gpb) v(xdut.cms)
.save i(vhna) i(vhnb) i(vhpa) i(vhpb) i(vhcm)
.save onoise_spectrum onoise_total inoise_spectrum inoise_total

.control
set num_threads=1

* WAKE, RESET AND SWEEP
* A 1 ns first step: with 10 ns the run stopped at its first steps or at the reset
* release at tt and ss_cold once Cf was halved in a copy of CTA1.
tran 1n $&t_stop 0 50n
let vid = v(inp)-v(inn)
let vod = v(outp)-v(outn)
let voc = (v(outp)+v(outn))/2
wrdata cta1_sweep.txt vid vod
meas tran ocm find voc at=$&t_read
meas tran idd avg i(vdda) from=$&t_window to=$&t_read
let idd_ua = -1e6*idd
echo "sweep_start_s = $&t_read"
echo "ocm_v = $&ocm"
echo "cta1_supply_ua = $&idd_ua"

* STATE AFTER RESET
meas tran hna find v(xdut.gna) at=$&t_read
meas tran hnb find v(xdut.gnb) at=$&t_read
meas tran hpa find v(xdut.gpa) at=$&t_read
meas tran hpb find v(xdut.gpb) at=$&t_read
meas tran hcm find v(xdut.cms) at=$&t_read
meas tran hop find v(outp) at=$&t_read
meas tran hon find v(outn) at=$&t_read
alter vhna dc = $&hna
alter vhnb dc = $&hnb
alter vhpa dc = $&hpa
alter vhpb dc = $&hpb
alter vhcm dc = $&hcm
alter vhop dc = $&hop
alter vhon dc = $&hon
alter vsweep dc = 0

* LEAKAGE
* ngspice puts gmin across every junction, 1 pA a volt by default. 1e-15 S
* still adds about half the kit's own leakage at tt; below it the bias may
* settle in its zero-current state, which the supply current shows.
option gmin=1e-15
op
let idd_op = -1e6*i(vdda)
echo "op_supply_ua = $&idd_op"
let leak_na = abs(i(vhna))
let leak_nb = abs(i(vhnb))
let leak_pa = abs(i(vhpa))
let leak_pb = abs(i(vhpb))
let leak_cm = abs(i(vhcm))
echo "leak_na_a = $&leak_na"
echo "leak_nb_a = $&leak_nb"
echo "leak_pa_a = $&leak_pa"
echo "leak_pb_a = $&leak_pb"
echo "leak_cm_a = $&leak_cm"

* NOISE OF THE CLOSED LOOP, HELD STAGE ON ITS INPUT
noise v(outp,outn) vsweep dec 20 1 100meg
setplot previous
wrdata cta1_noise.txt onoise_spectrum

* FLOATING NODES TO THE OUTPUT
alter vsweep acmag = 0
foreach node na nb pa pb cm
  alter il$node acmag = 1
  ac dec 20 1 1k
  let zout = mag(v(outp)-v(outn))
  wrdata cta1_leak_{$node}.txt zout
  alter il$node acmag = 0
end

* INPUT-PLATE CAPACITANCE, HOLD OPEN
alter vhold dc = 0
alter icip acmag = 1
alter icin acmag = 1
alter icin acphase = 180
ac lin 1 1k 1k
let cin = 2/(2*pi*1e3*mag(v(inp)-v(inn)))
let cin_ff = 1e15*real(cin)
echo "cin_ff = $&cin_ff"
.endc
.end
