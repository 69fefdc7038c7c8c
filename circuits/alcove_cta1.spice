* Split-gate current-reuse inverter amplifier with cascodes, capacitive gain of 5
.subckt alcove_cta1 VDDC VSSA INP INN OUTP OUTN FBP FBN VCM RST RST_B VGP VGN VCP VTL VCMR

* SIDE A, INP TO OUTN
* The inverting side is crossed over, so V(OUTP)-V(OUTN) follows +5 (V(INP)-V(INN)).
XCINA1 GNA INP sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 ; five units against one keep Cin/Cf = 5 at both cap corners
XCINA2 GNA INP sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCINA3 GNA INP sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCINA4 GNA INP sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCINA5 GNA INP sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCFNA GNA FBN sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCIPA1 GPA INP sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCIPA2 GPA INP sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCIPA3 GPA INP sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCIPA4 GPA INP sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCIPA5 GPA INP sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCFPA GPA FBN sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XMPIA XPA GPA VDDC VDDC sky130_fd_pr__pfet_01v8 W=40 L=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 1 uA in weak inversion, large area for flicker noise
XMPCA OUTN VCP XPA VDDC sky130_fd_pr__pfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMNCA OUTN VCMR XNA VSSA sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNIA XNA GNA TAIL VSSA sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 1 uA in weak inversion, narrow enough to hold the tail node near 0.2 V
CWAI INP VSSA 6f ; estimated wire load, Cin bottom plates
CWAG GNA VSSA 2f ; estimated wire load
CWAH GPA VSSA 2f ; estimated wire load
CWAO FBN VSSA 3f ; estimated wire load, Cf and sense bottom plates

* SIDE B, INN TO OUTP
XCINB1 GNB INN sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCINB2 GNB INN sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCINB3 GNB INN sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCINB4 GNB INN sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCINB5 GNB INN sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCFNB GNB FBP sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCIPB1 GPB INN sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCIPB2 GPB INN sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCIPB3 GPB INN sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCIPB4 GPB INN sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCIPB5 GPB INN sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCFPB GPB FBP sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XMPIB XPB GPB VDDC VDDC sky130_fd_pr__pfet_01v8 W=40 L=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPCB OUTP VCP XPB VDDC sky130_fd_pr__pfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMNCB OUTP VCMR XNB VSSA sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNIB XNB GNB TAIL VSSA sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
CWBI INN VSSA 6f ; estimated wire load, Cin bottom plates
CWBG GNB VSSA 2f ; estimated wire load
CWBH GPB VSSA 2f ; estimated wire load
CWBO FBP VSSA 3f ; estimated wire load, Cf and sense bottom plates

* COMMON-MODE FEEDBACK
* FBP and FBN carry the feedback and sense plates. The top level ties each to its output, and a testbench
* can break both loops there.
* During reset the amplifier below drives CMS so that the shorted outputs sit at VCMR, and the sense
* capacitors store that level. Afterwards CMS floats like the input gates and the amplifier is off.
XMT TAIL CMS VSSA VSSA sky130_fd_pr__nfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 2 uA at the end of reset
XCSP1 CMS FBP sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 ; also the Miller capacitor of the reset loop
XCSN1 CMS FBN sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCSP2 CMS FBP sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCSN2 CMS FBN sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCSP3 CMS FBP sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCSN3 CMS FBN sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCSP4 CMS FBP sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCSN4 CMS FBN sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85

* RESET COMMON-MODE AMPLIFIER
XMAP AD FBP AS VSSA sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sense half
XMAN AD FBN AS VSSA sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sense half
XMAR AO VCMR AS VSSA sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAL AD AD VDDC VDDC sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAM AO AD VDDC VDDC sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAT AS VTL AE VSSA sky130_fd_pr__nfet_01v8 W=3 L=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 0.3 uA, six times the VTL replica
XMAE AE RST VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; amplifier off outside reset
XSCM CMS RST AM VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; late phase
XSCL AM RSTL AO VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSCH AM RST_B VTL VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; holds AM near the tail gate level outside reset

* RESET PHASES
* Reset starts from outputs and CMS at VSSA. In the first 0.7 us (RSTE below half supply) the tail
* gate is tied to the shorted outputs, so the tail follows them up, and a current source a side
* lifts the outputs. The common-mode amplifier then takes CMS for the rest of reset.
XRE1 RST RE1 VSSA sky130_fd_pr__res_high_po W=0.35 L=275
XRE2 RE1 RE2 VSSA sky130_fd_pr__res_high_po W=0.35 L=275
XRE3 RE2 RE3 VSSA sky130_fd_pr__res_high_po W=0.35 L=275
XRE4 RE3 RSTE VSSA sky130_fd_pr__res_high_po W=0.35 L=275 ; 1 MOhm in all
XCE RSTE VSSA sky130_fd_pr__cap_mim_m3_1 W=22 L=22 ; 1 pF
XIEP RSTEN RSTE VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIEN RSTEN RSTE VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XILP RSTL RSTEN VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XILN RSTL RSTEN VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

XSDA CMS RST DT VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; tail gate to the outputs, early phase
XSDB DT RSTEN OUTP VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

XSLA PSA RST_B VDDC VDDC sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSEA PEA RSTE PSA VDDC sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUA OUTN VCP PEA VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; output lift, gate on VCP
XSLB PSB RST_B VDDC VDDC sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSEB PEB RSTE PSB VDDC sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUB OUTP VCP PEB VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* RESET
* One switch a gate. A series pair leaves its inner node to its own junctions, which pull it
* near VSSA, so the outer device then conducts with Vds of the full gate level and doubles the
* gate's leakage at ff_hot.
XSIP INP RST VCM VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSIN INN RST VCM VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNA GNA RST VGN VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSPA GPA RST VGP VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSNB GNB RST VGN VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSPB GPB RST VGP VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSOD OUTP RST OUTN VSSA sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 67 kOhm at 0.8 V at ss_cold
.ends alcove_cta1
