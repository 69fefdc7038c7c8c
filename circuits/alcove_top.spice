* SEQUENCER BRIDGES
.model alcove_seq_in adc_bridge(in_low={vddd/2} in_high={vddd/2})
.model alcove_seq_out dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=2n t_fall=2n)

.subckt alcove_top VDDA VSSA VDDD VSSD INP INN VCM OUTP OUTN CLK EN TRIM0 TRIM1 TRIM2 TRIM3 READY

* SEQUENCER
* alcove_seq_model is the d_cosim model of rtl/alcove_seq_cosim.sv, which the
* testbench defines with the library's path. Vector node 0 is the top bit.
Aseq_in [EN CLK] [en_d clk_d] alcove_seq_in
Aseq [en_d clk_d] [vb_d va_d dr_d ready_d en_a_d rst_d dp_d ds_d hb_d pb_d sb_d ha_d pa_d sa_d] alcove_seq_model
Aseq_out [vb_d va_d dr_d ready_d en_a_d rst_d dp_d ds_d hb_d pb_d sb_d ha_d pa_d sa_d]
+ [vb_l va_l dr_l READY en_a_l rst_l dp_l ds_l hb_l pb_l sb_l ha_l pa_l sa_l] alcove_seq_out

* DRIVERS
XDRV VDDA VSSA sa_l pa_l ha_l sb_l pb_l hb_l ds_l dp_l dr_l rst_l en_a_l
+ sa sa_b pa pa_b ha ha_b sb sb_b pb pb_b hb hb_b ds ds_b dp dp_b dr dr_b rst rst_b en_a en_a_b
+ va_l vb_l va va_b vb vb_b alcove_drivers

* DTLNA
XARR VSSA INP INN xp xn pcp pcn sa pa ha sb pb hb dp TRIM0 TRIM1 TRIM2 TRIM3 VCM va vb alcove_array

* CTA1, BIAS AND POWER-DOWN
XPD VDDA VSSA en_a_b vddb vddc vpb vnb vsu vgp vgn vcp vtl vcmr OUTP OUTN alcove_pdsw
XBIAS vddb vddc VSSA rst vpb vnb vsu vgp vgn vcp vtl vcmr alcove_bias
* FBP and FBN are the feedback plates, broken out for the loop bench only
XCTA vddc VSSA xp xn OUTP OUTN OUTP OUTN VCM rst rst_b vgp vgn vcp vtl vcmr alcove_cta1

* IRB DOWNCONVERTER
XDC VDDA VSSA VCM OUTP OUTN pcp pcn ds ds_b dp dr alcove_downconv

* ESTIMATED WIRE LOADS
* phase nets across the array, about 150 um of metal2
CW_SA sa VSSA 15f
CW_SB sb VSSA 15f
CW_HA ha VSSA 15f
CW_HB hb VSSA 15f
CW_PA pa VSSA 10f
CW_PB pb VSSA 10f
CW_DP dp VSSA 10f
CW_DS ds VSSA 5f
CW_DR dr VSSA 5f
CW_VA va VSSA 10f
CW_VB vb VSSA 10f
* CTA1 outputs to the pins and the downconverter, precharge lines to the array
CW_OUTP OUTP VSSA 20f
CW_OUTN OUTN VSSA 20f
CW_PCP pcp VSSA 10f
CW_PCN pcn VSSA 10f
.ends alcove_top
