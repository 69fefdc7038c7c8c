* Beta-multiplier bias with start-up, CTA1 gate replicas and output common-mode reference
.subckt alcove_bias VDDB VDDC VSSA RST VPB VNB VSU VGP VGN VCP VTL VCMR

* CORE
XMN1 VNB VNB VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit device, weak inversion at 100 nA
XMN2 VPB VNB SRC VSSA sky130_fd_pr__nfet_01v8 W=32 L=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; K = 8 against XMN1
XMP1 VNB VPB VDDB VDDB sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 VPB VPB VDDB VDDB sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR1 SRC R12 VSSA sky130_fd_pr__res_high_po W=0.35 L=190 ; n UT ln 8 over 700 kOhm sets 100 nA
XR2 R12 R23 VSSA sky130_fd_pr__res_high_po W=0.35 L=190
XR3 R23 R34 VSSA sky130_fd_pr__res_high_po W=0.35 L=190
XR4 R34 VSSA VSSA sky130_fd_pr__res_high_po W=0.35 L=190

* START-UP
* VSU is held low in power-down, so XMSU pushes current into VNB when the supply comes up.
* XMSC then charges VSU to VDDB and XMSU is left with zero Vsg, so nothing flows once started.
XMSU VNB VSU VDDB VDDB sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSC VSU VPB VDDB VDDB sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCSU VSU VSSA sky130_fd_pr__cap_mim_m3_1 W=7 L=7 ; holds VSU low against gate coupling while the supply ramps with EN_A high

* RESET BOOST
* The PMOS and NMOS gate levels run at 20 and 10 times the current during reset. At 50 nA a line takes about 20 us
* to charge the two CTA1 gates it resets, against the sequencer's 12.5 us of reset (E1 to E21). The boost ends
* about 0.1 us after RST falls, so the lines are quiet while the CTA1 gate switches open.
XRD RST RSTD VSSA sky130_fd_pr__res_high_po W=0.35 L=340 ; 300 kOhm
XCD RSTD VSSA sky130_fd_pr__cap_mim_m3_1 W=12 L=12 ; 0.3 pF

* PMOS INPUT LEVEL
XMGP VGP VGP VDDC VDDC sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1/20 of the CTA1 PMOS input
XMGPS VGP VNB VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 50 nA sink
XMGPR QGP VGP VDDC VDDC sky130_fd_pr__pfet_01v8 W=38 L=2 ad=11.02 as=11.02 pd=76.58 ps=76.58 ; 19 more replicas during reset
XSGPR QGP RSTD VGP VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGPT VGP VNB EGP VSSA sky130_fd_pr__nfet_01v8 W=38 L=2 ad=11.02 as=11.02 pd=76.58 ps=76.58
XSGPT EGP RSTD VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS INPUT LEVEL
* A long diode sits about 0.15 V above the CTA1 input Vgs, which puts the CTA1 tail node there.
XMGNS VGN VPB VDDB VDDB sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 50 nA source
XMGN VGN VGN VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMGNR QGNS VPB VDDB VDDB sky130_fd_pr__pfet_01v8 W=18 L=4 ad=5.22 as=5.22 pd=36.58 ps=36.58
XSGNR QGNS RSTD VGN VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGNT VGN VGN EGN VSSA sky130_fd_pr__nfet_01v8 W=4.5 L=20 ad=1.305 as=1.305 pd=9.58 ps=9.58
XSGNT EGN RSTD VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS CASCODE GATE
XMCPS VCP VNB VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCP VCP VCP VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long diode, about 0.2 V more than the cascode Vsg

* TAIL LEVEL
XMTLS VTL VPB VDDB VDDB sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTL VTL VTL VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=2 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; 1/40 of the CTA1 tail

* COMMON-MODE REFERENCE AND NMOS CASCODE GATE
* Vgs falls with temperature and the drop on XRCM rises, which holds VCMR near 0.8 V.
XMCMS VCMR VPB VDDB VDDB sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCM VCMR VCMR CMR0 VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRCM1 CMR0 CMR1 VSSA sky130_fd_pr__res_high_po W=0.35 L=190 ; 1.4 MOhm in all
XRCM2 CMR1 CMR2 VSSA sky130_fd_pr__res_high_po W=0.35 L=190
XRCM3 CMR2 CMR3 VSSA sky130_fd_pr__res_high_po W=0.35 L=190
XRCM4 CMR3 CMR4 VSSA sky130_fd_pr__res_high_po W=0.35 L=190
XRCM5 CMR4 CMR5 VSSA sky130_fd_pr__res_high_po W=0.35 L=190
XRCM6 CMR5 CMR6 VSSA sky130_fd_pr__res_high_po W=0.35 L=190
XRCM7 CMR6 CMR7 VSSA sky130_fd_pr__res_high_po W=0.35 L=190
XRCM8 CMR7 VSSA VSSA sky130_fd_pr__res_high_po W=0.35 L=190
.ends alcove_bias
