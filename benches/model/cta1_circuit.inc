* CTA1 FOR THE MODEL
* CTA1 with its bias, power-down switches, a held DTLNA stage on its inputs and
* its real loads, shared by the model's two CTA1 runs (cta1.sp, cta1_hold.sp).
* Each source's DC value is the state after reset, which the hold run's
* operating point takes; its PWL is the wake-up, which the transient takes.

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

* DC PATHS
* The stack, the input plates and the downconverter's inner nodes get 1 POhm,
* whose noise is four decades below the leakage's at tt.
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

