* DTLNA: ping-pong series-parallel stages, N = 3, with precharge bank

* ONE STAGE OF ONE PATH
* Tops sample on TOP_IN, bottoms on BOT_IN; in hold the stack starts at TOP_IN
.subckt alcove_array_stage VSSA TOP_IN BOT_IN OUT PC2 PC3 S P H VCM V

* sampling capacitors
XC1 t1 b1 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5   $ 2 pF: kT/C budget and alpha near 1%
XC2 t2 b2 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
XC3 t3 b3 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5

* sample
* Small switches keep junctions off the bottom plates; the 100 kOhm source sets the settling.
XMST1 TOP_IN S t1 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMST2 TOP_IN S t2 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMST3 TOP_IN S t3 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSB1 BOT_IN S b1 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSB2 BOT_IN S b2 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSB3 BOT_IN S b3 VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold: TOP_IN - C1 - C2 - C3 - OUT
* four in series into Cin: 2 um keeps the stack time constant near 5 ns at ss_cold
XMH0 TOP_IN H b1 VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH1 t1 H b2 VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH2 t2 H b3 VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH3 t3 H OUT VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge of b2 and b3; b1 meets TOP_IN itself in hold
XMP2 PC2 P b2 VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP3 PC3 P b3 VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bottom plates to VCM between hold and sampling, tops floating
* The hold charge then goes to VCM rather than to the opposite pin.
XMV1 VCM V b1 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMV2 VCM V b2 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMV3 VCM V b3 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends alcove_array_stage

* PRECHARGE CAPACITORS OF ONE PATH
* With the bottom plates on VCM before sampling, the null needs little more
* than the hold charge of b2 and b3, so C_PC3 is one small unit and the null
* sits inside the bank at both MIM corners. C_PC1 is left out: only the total
* charge counts.
.subckt alcove_array_precharge VSSA LINE PC2 PC3 DP TRIM0 TRIM1 TRIM2 TRIM3
XCPC3 PC3 VSSA sky130_fd_pr__cap_mim_m3_1 W=7.6 L=7.6   $ about 120 fF: null between codes 6 and 7 at tt on the extracted array

* binary bank on C_PC2, LSB 6 fF
XCB0 k0 VSSA sky130_fd_pr__cap_mim_m3_1 W=1.58 L=1.58
XCB1 k1 VSSA sky130_fd_pr__cap_mim_m3_1 W=2.3 L=2.3
XCB2 k2 VSSA sky130_fd_pr__cap_mim_m3_1 W=3.31 L=3.31
XCB3 k3 VSSA sky130_fd_pr__cap_mim_m3_1 W=4.75 L=4.75
XMK0 PC2 TRIM0 k0 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMK1 PC2 TRIM1 k1 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMK2 PC2 TRIM2 k2 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMK3 PC2 TRIM3 k3 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42

* refresh from the downconverter line
XML2 LINE DP PC2 VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XML3 LINE DP PC3 VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends alcove_array_precharge

* WHOLE ARRAY
* The P path samples INP - INN and stacks from INP; the N path is its mirror.
.subckt alcove_array VSSA INP INN XP XN PCP PCN SA PA HA SB PB HB DP TRIM0 TRIM1 TRIM2 TRIM3 VCM VA VB
XPA VSSA INP INN XP pc2p pc3p SA PA HA VCM VA alcove_array_stage
XPB VSSA INP INN XP pc2p pc3p SB PB HB VCM VB alcove_array_stage
XNA VSSA INN INP XN pc2n pc3n SA PA HA VCM VA alcove_array_stage
XNB VSSA INN INP XN pc2n pc3n SB PB HB VCM VB alcove_array_stage
XPCP VSSA PCP pc2p pc3p DP TRIM0 TRIM1 TRIM2 TRIM3 alcove_array_precharge
XPCN VSSA PCN pc2n pc3n DP TRIM0 TRIM1 TRIM2 TRIM3 alcove_array_precharge
.ends alcove_array
