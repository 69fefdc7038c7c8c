Design failures
===============

Each note gives what failed, the cause, and the fix. They are in the order they were met, and each describes the design as it was then. Where a later change undid or replaced a fix, the note says so.

DTLNA array and precharge
-------------------------

- **The plan's precharge sizes turned R_in negative at cap high.** With C_PC = i C_BP / (4.875 - i) (6, 17 and 40 fF) and the bank on C_PC3, a charge model of one path gave R_in of -170 to -1000 MOhm at cap high with the code chosen at typical, because the small MIM units move by +25% and -21% while the wiring does not. C_PC3 became a fixed 266 fF, which gives nearly C_BP times the line step at any corner, and the bank moved to C_PC2. C_PC1 is left out. C_PC3 was later cut to one 40 fF unit and is now one unit of about 120 fF (see the notes below).

- **R_in of -131 MOhm at ss_cold with the code chosen at typical.** With the charge model's guard of four codes (code 1), R_in was 48.5 MOhm at tt and 38.6 MOhm at ff_hot but negative at ss_cold: there the null moved about 2.7 codes toward over-compensation, against one code in the model. The guard became five codes, which gave code 0 and 32.3, 148.6 and 28.9 MOhm at tt, ss_cold and ff_hot (rin on the first cut's schematic). The guard is now 16 nS of input conductance (array notes).

- **The null moved 24 nS between tt and ss_cold, most of it with the supply.** Split corners at code 0 put 12.7 nS of it on the 1.62 V supply, and a run with the drivers alone at 1.62 V showed that it came from the downconverter's switch drive: at 1.62 V its transmission gates sit near their dead band at CTA1's output level, and the line came out 9% larger than at 1.8 V. The bottom plates now go to VCM before sampling (VA, VB), which moved the whole curve but left the supply term as it was. The downconverter units went from 125 fF to 500 fF, which cut the line's change to under 1% in the downconv testbench, and C_PC3 shrank to one 40 fF unit to put the null inside the bank on the schematic. The extracted array later needed about 120 fF (Extraction and trim).

- **Extracted gain 0.7 dB below the schematic.** In the first drawing the channel's tracks ran in pairs of P and N nets, so long tracks of different capacitors lay side by side and coupled 3 to 7 fF each, which the stack charges in hold. The array gave 16.95 dB at tt against 17.69 dB on the schematic. Each stage's tracks now run in stack order, where every neighbour is the same capacitor or is shorted in hold, and the gain on that drawing was 17.18 dB.
- **b1 of PA had 14 fF less than b1 of NA.** With shields only between stages, PA's b1 lay next to the output track and NA's next to a VSSA shield. A shield on both sides of every stage made the P and N bottom plates equal within 0.5 fF. A later drawing dropped those shields and pairs the stages b1 to b1 instead, which keeps the P and N plates equal within 1 fF with no bottom-plate track beside VSSA.
- **valid_ripple of 0.42% on the extracted array (limit 0.25%).** DP rises at the start of the last cycle of each hold and the precharge nodes jump, pc2 further than pc3. The channel ran pc3, INP, INN, pc2, so INP coupled 14.5 fF to pc3p and pc3n and INN 14.4 fF to pc2p and pc2n, and XP and XN lay beside pc2p and pc2n (7.1 fF each). The inputs took a differential kick that the holding stack passed to the output, which then settled through the whole valid window. The inputs and the outputs now each lie between VSSA shields, and the precharge tracks sit low in the channel, so every precharge wire crosses INP and INN alike. The couplings fell to 0.18 to 0.22 fF, and the ripple to 0.084% at tt (rin at tt with code 0 on that drawing, before the bottom-plate reset).
- **Off-grid vias on the dummy ties.** Via centres at a quarter of a unit's width fell between 5 nm grid points, and rounding each edge apart gave 0.195 um vias (via2.1a, via3.1). Centres are now snapped before the via is sized.

Bias and CTA1
-------------

- **Start-up never fired when the supply ramped with EN already high.** The start-up node VSU was coupled up with the supply. A 100 fF MIM capacitor now holds VSU low during the ramp.
- **No operating point at ss_cold with zero supply.** nfet_01v8 at W = 0.42 um and L = 20 um has no valid model bin there. Long NMOS devices use W = 0.5 um, or two shorter devices in series.
- **Power-down operating point failed at ss_cold.** PMOS bias lines clamped to VDDA forward-biased drain junctions into the floating n-wells. Every line and switched supply now clamps to VSSA.
- **Output reset drained VCMR from 0.84 V to 0.53 V.** The outputs were switched straight onto the 50 nA VCMR line, which took the amplifier's current imbalance. The outputs are now shorted together and a reset-only amplifier sets their common mode on the tail gate.
- **Gate levels 0.1 V off at the end of reset.** A 50 nA line needs about 20 us to charge the two gates it resets. The VGP and VGN branches run at 20 and 10 times the current during reset.
- **NMOS gates dropped 30 mV at release.** The boost current switched off while the gate switches were still opening. It now ends through an RC of 300 kOhm and 0.3 pF.
- **Tail node at the edge of saturation.** The NMOS input was too wide. It is now W = 8 um, L = 2 um, and the gate switches were halved to cut their charge injection.
- **Reset common-mode loop rang at tt and did not settle at ss_cold within a 2.5 us reset.** More sense capacitance and a two-phase reset of the tail gate fixed tt and ff_hot. The sequencer then held RST through the whole 20 us bias wait and four more cycles (22.5 us). It now holds RST from E1 to E21 (12.5 us), which still covers the bias start-up, so the block is never asked to settle in 2.5 us (see Wake of 80.3 us below).

- **cta1_loop read a phase margin of 0 at every corner after its reset was lengthened to the sequencer's reset of that time, 22.5 us.** The .ac operating point had no DC path on the DTLNA stack nodes and the input plates. 1e15 Ohm resistors to VCM now give one. With the hold switch closed 0.5 us after the reset release, the outputs then went to the rail at tt and ss_cold; closed during reset, as in the first cut, the loop settled at every corner.

- **The rail with the hold closed after the reset release came from the testbench's stack, not from CTA1.** A 1 POhm resistor cannot set the stack top in the operating point against the hold switch's drain junction, so DTP and DTN started at 0 to 30 mV while the inner stack nodes sat at VCM, and the top capacitor carried about 0.44 V. A hold closing during reset let the plate reset recharge it; a hold closing after the release shared it with the floating input plates, which fell by 316 mV at tt, and the common-mode loop ran out of range with the tail device in triode (development runs of cta1_loop with the hold at 23.6, 24.03, 25 and 27.28 us, and with the stack top defined in three different ways). The testbench now starts the stack at VCM with .ic and closes the hold 3.75 us after the release, as the first hold of a wake-up does. In the whole macro every stage samples the pins through the reset, so no stack starts undefined, and the first hold moved the plates by 2 to 20 mV (development run of the woken macro at tt and ss_cold).

- **Series reset switches doubled the gate leakage at ff_hot.** Each CTA1 gate was reset through two switches in series to keep their Vds small. After reset the inner node has only junctions, which pull it to about 80 mV, so the outer switch conducted 0.28 pA besides its own 0.32 pA junction, and a gate leaked 0.59 pA (cta1_leak, gmin 1e-15). Each gate now has one switch, and the inner node of the tail gate's late-phase switch is held on VTL outside reset. The leakage of a gate is now its one junction, 0.32 pA at ff_hot.

Switch drivers and downconverter
--------------------------------

- **Driver edges of about 4 ns instead of 10 ns.** The first current limiters were too short. Longer limiters fixed it in the first cut; the present two-inverter drivers set the edge with long channels instead.
- **Bootstrapped series switches drew their gate charge from floating string nodes.** The drops became uneven and the lines' common mode rose about 60 mV. The fix in the bootstrapped cut was to turn the inner bootstraps on while a reset held their nodes on VCM.
- **Precharge lines carried their common mode from frame to frame with a gain of 1.** The series string fixes only the sum of the drops, so switch charge added up and the lines walked away (80 to 137 mV in three frames in the first transmission-gate cut). Every capacitor is now emptied in a reset phase (DR) two cycles before each series phase.
- **Half-and-half grouping of the string gave a +1.8% line gain error from top-plate parasitics.** The string now alternates the P and N units, which also shares the bottom plates in pairs and leaves five series switches.
- **The end switch at 1.15 V opened again at ss_cold in the bootstrapped cut.** Its PMOS gate node could not be pulled above VDDA - Vth and was kicked up. An extra NMOS fixed it there; the transmission-gate cut does not have this node.
- **Trapezoidal integration rang on the bootstrap nodes at ss_cold and gave a 23% line error.** The bootstrapped cut needed Gear integration.
- **The bootstrapped downconverter and current-limited drivers made the macro too slow to simulate.** With 250 devices between them the chain ran at 26 us of simulated time a CPU minute, so a 1.1 ms chain took 42 CPU minutes a corner; the bootstraps also put up to 2.24 V across devices at ff_hot during switching. Transmission gates of W/L 1/0.15 and 2/0.15 settled within the series phase at ss_cold over the whole 0.45 to 1.15 V span (they are now half that size, see below), and two-inverter drivers keep the edges near 5 to 20 ns. With 74 devices for both blocks the chain then ran at about 147 us a CPU minute. The two blocks now have 82, since the drivers gained VA and VB.
- **Parallel switches could not clear a unit that started with a large charge.** From an arbitrary start (0.54 V on every unit) the tops sat near 1 V in the parallel phase, where a lone NMOS is off at ss_cold, and the line settled 19% low. The DR reset now empties every unit before each series phase, so after the first frame every plate is within 0.35 to 0.6 V.
- **The lines settled in 2.94 frames once the testbench carried the array's real load.** The first downconv testbench hung 100 fF on each line. With the array's precharge group (287 fF at code 0, 377 fF at code 15) and its PA and PB phases taking charge off the same capacitors, each parallel phase left about 40% of the error, so the lines took 2.44 frames at code 0 and 2.94 at code 15 at tt, over the row's 2. The units became 500 fF and C_PC3 40 fF, so the line load became a small fraction of the downconverter's 2 pF a line. It still is with C_PC3 at about 120 fF.

- **Larger transmission gates raised the line error.** W/L of 3/0.3 and 6/0.3 doubled the line error at tt and ff_hot through their junctions and channel charge. The gates went back to the smallest size that settles at ss_cold.
- **downconv missed its 2 frames at one crossing after the change to seven-cycle sampling.** With ff devices and passives high the lines at code 15 differed by up to 1.9 mV between refreshes, past the 1% tolerance of 1.75 mV, and the testbench read 2.44 frames. Two terms made it. Stage B's plates load the precharge lines more than stage A's in the drawn array (134.5 fF against 113.6 fF on the P path in the extracted netlist), so each precharge of B takes about 1.9 fC more differential charge and the line after hold A sits 0.6 mV higher, at every corner. The rest was the simulator's: at ngspice's default reltol of 1e-3 the series gates' turn-off left 1.4 to 2.4 mV on the downconverter's floating string, and the amount changed with where the time steps fell on the DS edge, by up to 1.35 mV between refreshes. With reltol at 1e-4 the string repeated within 0.01 mV (development runs at ff_passives_high of two cases at code 15), so the downconv testbench now runs at 1e-4, and it read 0.94 frames at tt, ss_cold, ff_hot and this crossing (development runs with the series gates of 1 and 2 um). With the halved gates (below) it read 0.94 frames at the three corners in the CI run on 1f13f61. The crossings were not rerun. The whole-macro benches still run the downconverter at 1e-3, so their lines carry the same scatter from one refresh to the next; their figures were not checked against 1e-4.

- **The R_in null moved 19 nS from tt to ss_cold on the extracted array, 13 nS of it from VDDA at 1.62 V.** Moving one block, then one driver group, to a separate 1.8 V supply put all of it on DS, the gate drive of the downconverter's series transmission gates (development runs of rin at code 1). Near 0.85 V those gates are close to their dead band at 1.62 V, and the charge they leave on the string as DS opens follows the signal and the drive level. Gates of twice the size made the supply term 20 nS, and gates of half the size 4.7 nS. The series gates became 0.5 and 1 um wide, which settled the string at ss_cold below 0.95 V, and the null moved 8 nS from ss_cold to ff_hot instead of 26 nS (development runs of rin at code 1, extracted array). Their NMOS later became low-Vt (below).

- **The line fell 10.06% short at 0.95 V common mode at ss_cold (row limit 10%).** With the outputs at 0.95 V +- 87.5 mV both devices of each series gate were below threshold at 1.62 V and -40 C, so the string was still 6.2% short of OUTP - OUTN when DS opened (1.4% at 0.81 V, 3.7% at 0.87 V, settled at tt). frames_1pct did not see it, because DR empties the string before every DS and the shortfall repeats each refresh. Wider gates bring back the DS-level term of the R_in null, because the channel charge that a standard NMOS leaves on the string grows with its width and the DS level. Development runs of the 0.95 V case at ss_cold (OUTP high): NMOS at W = 0.75 um 6.95%, at 1 um 6.35%, PMOS at 2 um 7.52%, NMOS 0.75 um with PMOS 1.5 um 6.08%, and a low-Vt NMOS of the same 0.5 um 3.67%. The low-Vt NMOS is kept: it conducts at 0.95 V and 1.62 V, and its channel charge per volt of DS is that of the standard device of its size. With it and code 2 the null moved 17.9 nS toward over-compensation from tt to ss_cold (21.6 to 3.75 nS) instead of 1.2 nS, because the line at 1.62 V is now as accurate as at 1.8 V, but the spread over the corners and the crossings that were run shrank from 39 nS to 24 nS (development runs of rin at code 2: ss devices, 1.62 V, passives low, -40 C went from 40.2 to 27.3 nS, and ff devices, 1.62 V, passives high, -40 C from 1.06 to 9.7 nS). The trim guard became 21 nS, the ss_cold shift plus the 2.7 nS of mismatch, and the search kept code 2.

Testbenches and simulation
--------------------------

- **The first rin runs read -32 MOhm at code 0 and -7.7 MOhm with no precharge at all.** The deck took the pin current as minus the ammeter source's branch current, but ngspice counts a source's current positive from its plus node through the source, which here is into the pin. The deck now takes i(Vip) as it is, and rin_check reads a known 50 MOhm through the same windows, so a swapped sign shows as -50 MOhm.
- **The trim search failed every code past the null.** signoff exits 1 when the rin row is missed, and the search took that as a failed run. A code past the null is a valid measurement with a negative R_in; only a run that printed no figure counts as failed now.

- **A 50 fF capacitor on the clock pin cost a third of the time steps.** The 1 kOhm source and 50 fF make a 50 ps corner at every edge, which the time-step control resolved at each of 32 edges a frame. The bridge behind the pin draws nothing, so the pin has its source resistance alone.

- **The downconv testbench's five cases shared one VCM source.** Five downconverters and arrays on one 1 kOhm source raised every line by 0.1 to 0.2 mV against a case with a source of its own, as each case has in the macro. Each output case is now a deck of its own, with its own VCM source, drivers, downconverter and array. Split, the cases also ran in about a sixth of the CPU time, because no case paid for another's time steps, and a 100 ns maximum step lifted the 2 ns cap that the print step had set (within 0.08 mV of 2 ns steps at reltol 1e-5).

- **cta1_loop stopped with "timestep too small" at ff_hot once the real downconverter loaded CTA1.** The stack started from .ic, and with the string attached the first step left about 0.4 mV across the two stacks, which the hold at E27 passed on as 1.65 mV at the output. The stack's top plate now samples VCM through a switch until the middle of E24, as stage A does at wake-up, and the string runs its parallel, clear and series phases before the release. A string left floating from t = 0 had hung one run at tt and given -29 mV of offset in another.

- **cta1_loop at ff_hot and the model's CTA1 run under the planted CTA1 fault at ss_cold stopped with "timestep too small" once the downconverter's series NMOS became low-Vt.** Both decks held CTA1's floating nodes with 1 TH inductors, which set the operating points of their .ac and .noise runs, and both ran their transient with Sparse 1.3 on that matrix. At a step of 1e-20 s an inductor adds 1e32 ohm to its branch, and on the power-up edge the pivots failed (trouble reported at EN_A_B). With the standard NMOS the same decks ran, and so did the low-Vt ones with KLU, with a tighter vntol or with rshunt, which marks a badly conditioned matrix rather than a circuit fault. cta1_loop now runs with KLU (margins to 0.0002 deg of Sparse with the standard NMOS). The model's CTA1 run became two: the transient with KLU and no inductors, CTA1's floating nodes starting from 0 V through .ic, and the hold run with the inductors and Sparse, which .noise needs (ngspice has no .noise with KLU). Every model figure matched the single run to the fourth digit at the three corners (development runs against the CI run on df7715a).

Extraction and trim
-------------------

- **The drawn array left the R_in null outside the bank.** With C_PC3 at 40 fF, sized on the schematic with estimated wire loads, the extracted array gave R_in of 9.1 MOhm at code 0 and 20.6 MOhm at code 15 at tt: the couplings between neighbouring tracks and units, which the schematic did not carry, draw charge from the pins in sampling. C_PC3 is now a 7.6 um unit (about 120 fF), sized to put the null near code 7, and the trim search runs on the extracted array. The first search on it, with six-cycle sampling, found the sign change between codes 5 and 6. On the present design it lies between codes 6 and 7 (trim search of 2026-12-21, doc/trim_search.csv).

Whole macro
-----------

- **THD of -54.8 dBc at ss_cold on the first extracted array.** The thd testbench (1 kHz, 40 mVpp, read at the valid windows) gave -57.8, -54.8 and -64.5 dBc at tt, ss_cold and ff_hot, with H3 dominant. At ss_cold with the supply at 1.8 V it gave -60.2 dBc, and with the downconverter's parallel phase held off it gave -64.0 dBc, so the compressing element was the IRB loop. The downconverter's line gain moved with amplitude by 2 to 3% (downconv testbench, 0.4 V against 0.7 V of output difference) at every corner, and the over-compensating precharge carried about 10% of the signal. With the bottom plates on VCM before sampling, less precharge is needed, and with 500 fF downconverter units the line holds its gain. THD was then -65.4, -66.6 and -65.2 dBc (thd on the extracted array with six-cycle sampling, as in the CI run on ce68f9a). The datasheet gives the present figures.
- **Wake of 80.3 us at ss_cold against the 80 us target.** Read at the valid windows with the first wake-up sequence, the case after a reading at -20 mV settled in 90 us at ss_cold. Ending the CTA1 reset one frame earlier (cycle 19 instead of 35), which the cta1_loop runs with a 13.75 us reset showed to be enough, brought it to 80.3 us, and the IRB repairs and the extracted array left it there. Near 1% the error fell by only about 0.69 a half frame, where the model's charge network, with ideal sources, gave 0.45 (the share of each hold into CTA1's input). With 10 kOhm instead of 100 kOhm a side the wake bench gave 50.3 us at ss_cold, so the tail was the source: six cycles of sampling through 2.4 us leave about 21% of the charge that each hold exchanged with CTA1's input on the stage, and the stage brings it back to its next hold. Sampling now runs for seven cycles, from the middle of cycle 0 to the middle of cycle 7, with VA and VB in the half cycle before it, which leaves about 16%. The wake bench gave 65.3, 70.3 and 60.3 us at tt, ss_cold and ff_hot in the CI run on 1f13f61.

Model
-----

- **The model's CTA1 run stopped at its first time step at ss_cold and ff_hot.** The first deck loaded CTA1 with the downconverter's switches open, so the downconverter's plates had only 1 POhm paths and its junctions, and the transient gave up after 1e-10 s (timestep too small at a series switch's drain). With the downconverter in its series phase, the state it is in during the holds, the run goes through at every corner.
- **With gmin at 1e-18 for the leakage operating point, the bias settled in its zero-current state at ss_cold.** CTA1's noise came out 16 times low and its input capacitance half. The operating point is now taken with gmin at 1e-15, which still adds about half of the kit's own gate leakage at tt, and the bench fails when the operating point draws more than 10% off the supply current after reset.
- **CTA1 carried two instances named XSPA and two named XSPB.** The output-lift PMOS and the gate-reset NMOS of each side shared a name. ngspice kept both devices, because their model names differ, so no figure moved, but an extraction or LVS of the block would not have matched them. The lift switches are now XSLA and XSLB.
- **The thd fault was not caught after the downconverter's series gates were halved.** With the planted half-size Cf, the model's CTA1 run stopped at its first time steps at tt and ss_cold (timestep too small, 0.1 and 0.4 ns into the run), so the fault's model gave no figure there. The run then started with a 1 ns step instead of 10 ns, which took the same deck through at both corners and left the model's figures of the design within 0.03 dB. It stopped again at ss_cold once the series NMOS became low-Vt, and the transient now runs with KLU and without the holds' inductors (Testbenches and simulation).
- **Dynamic range of 51.6 dB at ff_hot against 70 dB.** The model adds the shot noise of each floating node's junction leakage (review case S1), taken from CTA1's operating point after reset and its transfer to the output. Its spectrum falls as 1/f^2, so the band from 1 Hz holds most of it. At ff_hot each gate leaks 0.32 pA and the term is 36.5 uVrms at the input (CI run on 8edc822), against the 4.5 uVrms that 70 dB allows for the whole budget. At tt it is 2.1 uVrms and at ss_cold 1.2 uVrms, most of it ngspice's gmin across the junctions. Three attempts, each a model run at ff_hot with the changed CTA1, made with six-cycle sampling (the dynamic range as built was 51.6 dB with either sampling, and is 51.7 dB since the CTA1 run follows the sequencer's wake-up, CI run on 80e8354):

  * the four gate-reset switches at the smallest size (W = 0.42 um, L = 0.15 um), for less junction: 52.1 dB;
  * Cin and Cf doubled (ten input units and two feedback units on every gate), which halves the input-referred charge noise: 57.6 dB, with the stack moving CTA1's plates 40% a hold instead of 57%;
  * both together: 58.1 dB.

  The term scales as the square root of the leakage over Cin, so 70 dB needs about six times Cin or forty times less leakage on the gates. Neither fits this CTA1, and a refresh that bounds the random walk is the open case S1. The row dr stays listed in signoff/pending with its best figure.
