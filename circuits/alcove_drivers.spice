.subckt alcove_drivers VDDA VSSA SA_I PA_I HA_I SB_I PB_I HB_I DS_I DP_I DR_I RST_I EN_I SA SA_B PA PA_B HA HA_B SB SB_B PB PB_B HB HB_B DS DS_B DP DP_B DR DR_B RST RST_B EN_A EN_A_B
+ VA_I VB_I VA VA_B VB VB_B

* Two inverters a phase net: the first gives X_B and drives the second, which
* gives X. Long channels set edges of 5 to 20 ns into each net's load and
* keep the power-down leakage low. The NMOS are longer than the PMOS to match
* the rise and fall.

* SA
XMsabp SA_B SA_I VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=2.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ X_B into about 50 fF
XMsabn SA_B SA_I VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=3.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsaxp SA SA_B VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.68 L=1.2 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   $ X into 200 fF
XMsaxn SA SA_B VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.84 L=3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* PA
XMpabp PA_B PA_I VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=2.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpabn PA_B PA_I VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=3.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpaxp PA PA_B VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=1.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ X into 100 fF
XMpaxn PA PA_B VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* HA
XMhabp HA_B HA_I VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=2.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMhabn HA_B HA_I VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=3.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhaxp HA HA_B VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.68 L=1.2 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   $ X into 200 fF
XMhaxn HA HA_B VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.84 L=3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* SB
XMsbbp SB_B SB_I VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=2.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsbbn SB_B SB_I VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=3.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsbxp SB SB_B VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.68 L=1.2 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   $ X into 200 fF
XMsbxn SB SB_B VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.84 L=3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* PB
XMpbbp PB_B PB_I VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=2.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpbbn PB_B PB_I VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=3.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpbxp PB PB_B VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=1.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ X into 100 fF
XMpbxn PB PB_B VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* HB
XMhbbp HB_B HB_I VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=2.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMhbbn HB_B HB_I VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=3.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhbxp HB HB_B VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.68 L=1.2 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   $ X into 200 fF
XMhbxn HB HB_B VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.84 L=3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* DS
XMdsbp DS_B DS_I VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=2.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMdsbn DS_B DS_I VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=3.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdsxp DS DS_B VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=1.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ X into 50 fF
XMdsxn DS DS_B VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DP
XMdpbp DP_B DP_I VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=2.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMdpbn DP_B DP_I VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=3.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdpxp DP DP_B VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.68 L=1.2 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   $ X into 150 fF
XMdpxn DP DP_B VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.84 L=3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* DR
XMdrbp DR_B DR_I VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=2.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMdrbn DR_B DR_I VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=3.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdrxp DR DR_B VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=1.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ X into 50 fF
XMdrxn DR DR_B VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* RST
XMrstbp RST_B RST_I VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=2.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMrstbn RST_B RST_I VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=3.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrstxp RST RST_B VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=1.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ X into 50 fF
XMrstxn RST RST_B VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* EN_A
XMenbp EN_A_B EN_I VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=2.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMenbn EN_A_B EN_I VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=3.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMenxp EN_A EN_A_B VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=1.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ X into 50 fF
XMenxn EN_A EN_A_B VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VA
XMvabp VA_B VA_I VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=2.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMvabn VA_B VA_I VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=3.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvaxp VA VA_B VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=1.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ X into 20 fF
XMvaxn VA VA_B VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VB
XMvbbp VB_B VB_I VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=2.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMvbbn VB_B VB_I VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=3.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvbxp VB VB_B VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=1.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMvbxn VB VB_B VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends alcove_drivers

