DTLNA array
===========

alcove_array holds four series-parallel stages (P and N paths, stages A and B), each of three 2 pF sampling capacitors (cap_mim_m3_1, 31.5 um square), and the precharge capacitors of the IRB loop. A P-path stage samples with its tops on INP and its bottoms on INN. In hold its bottom b1 goes to INP and the three capacitors are stacked, so the top of C3 reaches INP + 3 (INP - INN) and drives CTA1's input plate XP. The N path is the mirror, so XP - XN = 7 (INP - INN) with no bottom-plate loss.

Every switch is nfet_01v8 at L = 0.3 um. The nodes stay within 0.35 to 0.6 V, so the gates see at least 1 V of drive at 1.62 V. Sample and precharge switches are 1 um and 0.5 um wide to keep junctions off the bottom plates; the four hold switches are 2 um wide, which keeps the stack's time constant into Cin near 5 ns at ss_cold.

Each bottom plate carries an estimated wire load of 23 fF (metal3 over field: 13.5 fF of area and 5.4 fF of edge for a 33 um plate, with 4 fF of routing), and each top 3 fF of routing.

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
