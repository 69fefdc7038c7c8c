DTLNA array
===========

alcove_array holds four series-parallel stages (P and N paths, stages A and B), each of three 2 pF sampling capacitors (cap_mim_m3_1, 31.5 um square), and the precharge capacitors of the IRB loop. A P-path stage samples with its tops on INP and its bottoms on INN. In hold its bottom b1 goes to INP and the three capacitors are stacked, so the top of C3 reaches INP + 3 (INP - INN) and drives CTA1's input plate XP. The N path is the mirror, so XP - XN = 7 (INP - INN) with no bottom-plate loss.

Every switch is nfet_01v8 at L = 0.3 um. The nodes stay within 0.35 to 0.6 V, so the gates see at least 1 V of drive at 1.62 V. Sample and precharge switches are 1 um and 0.5 um wide to keep junctions off the bottom plates; the four hold switches are 2 um wide, which keeps the stack's time constant into Cin near 5 ns at ss_cold.

The schematic carries no wire loads. The array is drawn (see Layout below), and its figures come from the extracted netlist.

Precharge
---------

Before each hold the precharge capacitors share their charge with the bottom plates b2 and b3, from the lines PCP and PCN that the downconverter drives to VCM +- (OUTP - OUTN)/8. Only the total charge restored counts, so b1 has no precharge capacitor.

- C_PC3 is two 8 um units (about 266 fF). It is far larger than the bottom plate, so the charge it gives is close to C_BP times the line step and hardly moves with the MIM corner.
- C_PC2 is the binary trim bank: units of 1.58, 2.3, 3.31 and 4.75 um (about 6, 12, 24 and 48 fF), each behind an NMOS on its TRIM pin. Near the null one code moves the restored charge by about 3%.

The first sizing followed the plan's C_PC = i C_BP / (4.875 - i) with the bank on C_PC3 (6, 17 and 40 fF). A charge model of one path (ideal switches, the loaded line, the MIM corner as density and edge growth), run while sizing and not kept in the project, showed that with the code chosen at typical R_in turned negative at cap high: small units move by +25% and -21% while the wiring does not, and the trimmed capacitor carried most of the restored charge. The same model with the present split keeps R_in above 40 MOhm at both cap corners for an assumed C_BP of 20, 25 and 30 fF when the code is four below the last code before the current changes sign. The transistor runs moved further: with four codes of guard R_in was 48.5 MOhm at tt, 38.6 MOhm at ff_hot and -131 MOhm at ss_cold. The trim search therefore keeps five codes of guard.

The plan asked for precharge units of at least 8 um a side. An 8 um unit is 133 fF, far above the 6 to 60 fF that the bank and the small plates need, so only C_PC3 is built from such units.

.. list-table:: alcove_array ports
   :header-rows: 1

   * - Port
     - Function
   * - VSSA
     - ground and substrate
   * - INP, INN
     - inputs
   * - XP, XN
     - DTLNA outputs to CTA1's input plates
   * - PCP, PCN
     - precharge lines from the downconverter
   * - SA PA HA, SB PB HB
     - sample, precharge and hold of stages A and B
   * - DP
     - downconverter parallel phase, which refreshes the precharge capacitors
   * - TRIM0 to TRIM3
     - static precharge code, VDDD level

Layout
------

The array is drawn by a klayout.db script (layout/alcove_array.py, built by ``make layout``) and checked in its own signoff configuration: Magic and KLayout DRC, netgen LVS, Magic extraction (capacitance only) and the array bench at tt, ss_cold and ff_hot on the extracted netlist. ``make plot`` draws doc/array_layout.png from the GDS.

.. image:: ../array_layout.png

Each 2 pF capacitor is drawn as two 15.75 um by 31.5 um units, which netgen merges back into the schematic's W = 31.5 um device. The 24 units sit in two rows of twelve with a routing channel between them:

- Every capacitor has its two units at point-symmetric places (column c of the lower row and column 11 - c of the upper row), so all twelve capacitors share the array's centre as their centroid.
- The P units fill the left half of the lower row and the N units its right half, and the upper row is the reverse, so the N path is the mirror image of the P path about the vertical axis. The switches of the P stages are placed left of the axis and those of the N stages at the mirrored places.
- Columns 0 to 5 from the edge carry C1 of A, C1 of B, C2 of B, C2 of A, C3 of A and C3 of B. This keeps the tracks of stages A and B close in length.
- A ring of 32 dummy units, with both plates on VSSA, surrounds the active units. A met2 VSSA ring lies under their plate extensions.

In the channel every horizontal run is met1 and every vertical run met2. Each unit brings its bottom plate out on a met3 tab and its top plate on met4 down to a met3 island 1.4 um clear of the bottom plate (capm.2b). A met2 drop then reaches the net's own track. Each stage's six tracks run in stack order (b1 t1 b2 t2 b3 t3), because then every neighbouring pair is either one capacitor or is shorted in hold and costs no gain. The stages are paired b1 to b1, PA with NB and PB with NA, because those two plates are on the same pin in every phase (INN while stage A holds, INP while stage B holds), so their coupling draws no charge. No bottom-plate track runs beside VSSA, and all four stages see the same neighbours. Below the tracks lie the 48 switches in one row with a substrate tap and the six phase lines. Switches are placed only where no unit's drop passes.

The lowest eight tracks carry the nets that must not couple unequally into the inputs or the outputs. From the switch row upward they are a VSSA shield, INP, INN, a shield, the precharge lines (pc2p and pc3p left of the axis, pc2n and pc3n right of it), a shield, the outputs (XP left, XN right) and the shield below the first stage pair. The precharge nets jump when DP rises at the start of the last cycle of each hold, so the inputs and outputs each lie between two shields. Because the precharge tracks are low, their drops from the switches are short, and every wire of theirs that crosses one input track crosses the other as well. The outputs' shields add about 7 fF to VSSA on XP and XN, in place of the same coupling to pc2p and pc2n.

The precharge groups lie below the main array on one shared VSSA bottom plate. C_PC3 is in common centroid (P N N P). A single bank unit has no centroid to share with its partner, so the bank units sit in mirror pairs about the axis, largest innermost, with an 8 um dummy unit at each end. The four precharge lines climb outside the ring to the channel, P on the left and N on the right.

Ports are labelled on met1 at the left and right edges (XN and PCN on the right, the rest on the left), and VSSA on the ring. A new switch is one more entry in the script's switch list, and the placer finds it a free place in the row. A bottom-plate reset to a new VCM port would add one nfet on each of the 12 bottom-plate nodes, a VCM track and a phase line, which make the channel about 1.4 um taller. This has not been tried.

The figures below are from the netlist that ``signoff run signoff/alcove_array.toml`` extracted (Magic, capacitance only) from the drawing of the commit "Return each stage's tracks to stack order, which draws as little from the pins as the other order and keeps C2 free of hold loads".

.. list-table:: Extracted capacitance to VSSA (fF)
   :header-rows: 1

   * - Node
     - PA
     - PB
     - NA
     - NB
   * - b1
     - 29.2
     - 25.2
     - 29.8
     - 24.5
   * - b2
     - 22.8
     - 24.6
     - 23.4
     - 24.1
   * - b3
     - 21.9
     - 22.5
     - 22.8
     - 22.1
   * - t1, t2, t3
     - 16.0, 8.4, 9.8
     - 10.9, 11.2, 11.2
     - 16.5, 8.9, 10.4
     - 10.3, 10.9, 11.0

.. list-table:: Extracted capacitance to VSSA of the shared nodes (fF)
   :header-rows: 1

   * - XP, XN
     - INP, INN
     - pc2p, pc2n
     - pc3p, pc3n
     - PCP, PCN
   * - 17.4, 17.4
     - 24.7, 24.8
     - 20.0, 20.8
     - 37.8, 38.3
     - 7.2, 7.2

The six bottom plates of the P path total 146.2 fF and those of the N path 146.6 fF. Weighted by their swing in hold (b1 + 2 b2 + 3 b3), stage A carries 140 fF and stage B 142 fF on the P path. The met3 plates of a capacitor's two units alone come to about 21 fF (area and edge), so b2, b3 and stage B's b1 are close to that floor. Every drop that crosses the three lower shields adds to its node's capacitance, which is why these figures are 1 to 2 fF above those of the drawing before.

The nets that switch inside the valid window couple to the inputs as follows. DP, PCP, PCN and the trim lines have no coupling to INP, INN, XP or XN.

.. list-table:: Extracted coupling of the inputs and outputs to the precharge nets (aF)
   :header-rows: 1

   * - Node
     - pc2p
     - pc2n
     - pc3p
     - pc3n
   * - INP
     - 176
     - 176
     - 191
     - 188
   * - INN
     - 224
     - 225
     - 209
     - 212
   * - XP
     - 53
     - 0
     - 138
     - 0
   * - XN
     - 0
     - 53
     - 0
     - 138

These couplings come from the crossings of the precharge drops and side routes with the input tracks. INN lies one track nearer the precharge lines than INP, so it carries about 40 aF more from each. In the drawing before, INP had 7.3 fF to pc3p and 7.2 fF to pc3n, and INN 7.2 fF to each of pc2p and pc2n, and XP and XN had 7.1 fF to pc2p and pc2n. Every coupling of a stage's plates to the precharge nets is equal on the P and N paths within 1 aF.

On this array the macro's rin bench at tt with code 0 (``signoff sim signoff/alcove.toml rin``, extracted array, other blocks as schematics) gives 10.0 MOhm, a DC gain of 30.67 dB and a valid_ripple of 0.084%. On the drawing before it gave 10.9 MOhm and 0.42%. The ripple is now a third of its limit, and the input resistance has fallen by the shields' crossings. On the drawing before, two runs of the same bench on edited copies of the extracted netlist showed where R_in goes: without the bottom plates' capacitance to VSSA it gave 53.3 MOhm, and without the coupling between different nets (each unit's own plates kept) 28.5 MOhm.

Two other channels were run on the same bench. Ordering each stage b1 t1 t2 b2 b3 t3 puts every bottom-plate track beside its own top plate or a plate on its own pin in sampling. It cut t1 to b2 from 8 to 12 fF to 2 to 3 fF and t2 to b3 from 6 to 7 fF to 1 to 3 fF, but t1 to t2 and b2 to b3 grew by as much, and in hold those two lie across C2, which then shares its charge with them. That charge is drawn from the pins in the next sampling phase just as t1 to b2 draws it. The order gave 10.0 MOhm, the same figure, and 0.02 dB less array gain at tt, so it was not kept. An empty pitch at each of the eight places where one capacitor's tracks meet the next cut those couplings by about 40%, but the taller channel added more to the plates' capacitance to VSSA, and R_in fell to 9.1 MOhm. In both cases the charge drawn is set by the total a plate sees outside its own capacitor, not by which neighbour it is.

In the first drawing b1 ran beside a shield for its whole length and had 36 to 42 fF, and INP, with no neighbour on its lower side, had 14.0 fF against 7.9 fF on INN.

C1 of stage A has both its units in the edge columns, next to the side dummies, whose plates are VSSA. Its b1 and t1 therefore carry about 4 fF more than stage B's. Every capacitor has one unit in column c and the other in column 11 - c, so one capacitor of each path always sits at the edge, and another order only moves the excess (with C2 of stage A at the edge, its b2 had 30.0 fF). Moving the side dummies 3 um further out saved 0.9 fF and was not kept. The switches sit at the centre of the channel, which every capacitor's tracks cross anyway, so placing them near their own units would not shorten any track.

Magic counts the met4 over met3 overlap inside each unit as wiring, about 46 fF a unit, so each extracted Cs has about 92 fF (4.6%) in parallel that the kit's MIM model already holds. The kit's Magic tech file places the MIM planes after all metals in its plane order, so the capm top plate does not screen met4 from met3 during extraction, and the overlap is counted at 84 aF/um2 plus 70.5 aF/um of met4 edge. On silicon the top plate, which is at the potential of met4, screens that field. The kit's own Magic generator for cap_mim_m3_1 covers the whole contact area with met4 (contact coverage 100% by default), and under these rules met4 strips over the via3 columns would trade the area term for an edge term of about the same size. Only a single narrow contact strip would remove most of it, and then the top plate current spreads through capm, whose resistance the model does not hold. The drawing therefore keeps full met4.

.. list-table:: array_gain, extracted layout (dB, limit 15.02 to 18.02)
   :header-rows: 1

   * - tt
     - ss_cold
     - ff_hot
   * - 17.17
     - 16.79
     - 17.18

The same bench gives 17.69 dB at tt on the schematic with no wire loads. The drawn array covers 50,093 um2 (254 um by 197 um).
