* Power-down headers and clamps for the bias and CTA1
.subckt alcove_pdsw VDDA VSSA EN_A_B VDDB VDDC VPB VNB VSU VGP VGN VCP VTL VCMR OUTP OUTN

* HEADERS
XHB VDDB EN_A_B VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 0.5 uA, mV drop
XHC VDDC EN_A_B VDDA VDDA sky130_fd_pr__pfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 2 uA, 1 mV drop at ss_cold keeps the replica error small

* SUPPLIES AND BIAS LINES TO VSSA
* Every line goes to VSSA, PMOS gate lines too. A PMOS line held at VDDA would forward-bias the
* drain junctions into the floating n-wells of VDDB and VDDC.
XCDB VDDB EN_A_B VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCDC VDDC EN_A_B VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCPB VPB EN_A_B VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCGP VGP EN_A_B VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCCP VCP EN_A_B VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCNB VNB EN_A_B VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCSU VSU EN_A_B VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; arms the start-up
XCGN VGN EN_A_B VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCTL VTL EN_A_B VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCCM VCMR EN_A_B VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* OUTPUTS LOW
XCOP OUTP EN_A_B VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCON OUTN EN_A_B VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends alcove_pdsw
