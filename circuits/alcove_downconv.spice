.subckt alcove_downconv VDDA VSSA VCM OUTP OUTN PCP PCN DS DS_B DP DR

* CAPACITORS
* The string runs C1 C5 C2 C6 C3 C7 C4 C8 from OUTP to OUTN. Each pair shares
* its bottom plate (m1 to m4), so a pair needs no switch inside it. In the
* parallel phase the tops of C1 to C4 go to PCP, the tops of C5 to C8 to PCN,
* and the shared bottoms to VCM.
XC1 t1 m1 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7   $ 500 fF, M = 8: line gain near 1, little switch charge on the lines
XC5 t5 m1 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7
XC2 t2 m2 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7
XC6 t6 m2 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7
XC3 t3 m3 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7
XC7 t7 m3 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7
XC4 t4 m4 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7
XC8 t8 m4 sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7

* ESTIMATED WIRE LOADS
* two bottom plates of 16.3 um over field a pair: 6.6 fF area, 5.3 fF edge, 1.1 fF routing
CW_M1 m1 VSSA 13f
CW_M2 m2 VSSA 13f
CW_M3 m3 VSSA 13f
CW_M4 m4 VSSA 13f
* top plates, routing only
CW_T1 t1 VSSA 1f
CW_T2 t2 VSSA 1f
CW_T3 t3 VSSA 1f
CW_T4 t4 VSSA 1f
CW_T5 t5 VSSA 1f
CW_T6 t6 VSSA 1f
CW_T7 t7 VSSA 1f
CW_T8 t8 VSSA 1f

* SERIES SWITCHES
* String nodes span 0.45 to 1.15 V. Their channel charge at turn-off follows
* the signal and the DS level, so the gates are kept small: with standard-Vt
* NMOS twice this size moved the R_in null by 13 nS between VDDA of 1.8 and
* 1.62 V, this size by 5 nS. The NMOS are low-Vt: with the outputs at 0.95 V
* at ss_cold a standard NMOS of this size is off and the PMOS barely on, so
* the string ended DS 6.2% short. A low-Vt NMOS of the same W, L and oxide
* conducts there, and its channel charge grows with DS at the same rate,
* where a wider one would add to the DS-level term.
XMS0N OUTP DS t1 VSSA sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS0P OUTP DS_B t1 VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS1N t5 DS t2 VSSA sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS1P t5 DS_B t2 VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2N t6 DS t3 VSSA sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS2P t6 DS_B t3 VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3N t7 DS t4 VSSA sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS3P t7 DS_B t4 VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS4N t8 DS OUTN VSSA sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS4P t8 DS_B OUTN VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PARALLEL SWITCHES
* Every cap holds at most 88 mV, so once its bottom reaches VCM every terminal
* sits within 0.35 to 0.6 V and a plain NMOS has 1 V of drive at 1.62 V.
XMPP1 t1 DP PCP VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPP2 t2 DP PCP VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPP3 t3 DP PCP VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPP4 t4 DP PCP VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPN5 t5 DP PCN VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPN6 t6 DP PCN VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPN7 t7 DP PCN VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPN8 t8 DP PCN VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPM1 m1 DP VCM VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPM2 m2 DP VCM VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPM3 m3 DP VCM VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPM4 m4 DP VCM VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RESET
* Each cap is emptied two cycles before every series phase. The series string
* fixes only the sum of the cap voltages, so without the reset the lines'
* common mode would keep whatever switch charge it collects, frame after frame.
* After the parallel phase every plate is within 0.35 to 0.6 V, so NMOS will do.
XMR1 t1 DR m1 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR5 t5 DR m1 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR2 t2 DR m2 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR6 t6 DR m2 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR3 t3 DR m3 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR7 t7 DR m3 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR4 t4 DR m4 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR8 t8 DR m4 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends alcove_downconv
