DTLNA array
===========

alcove_array holds four series-parallel stages (P and N paths, stages A and B), each of three 2 pF sampling capacitors (cap_mim_m3_1, 31.5 um square), and the precharge capacitors of the IRB loop. A P-path stage samples with its tops on INP and its bottoms on INN. In hold its bottom b1 goes to INP and the three capacitors are stacked, so the top of C3 reaches INP + 3 (INP - INN) and drives CTA1's input plate XP. The N path is the mirror, so XP - XN = 7 (INP - INN) with no bottom-plate loss.

Every switch is nfet_01v8 at L = 0.3 um. The nodes stay within 0.35 to 0.6 V, so the gates see at least 1 V of drive at 1.62 V. Sample, precharge and VCM switches are 1 um, 0.5 um and 0.42 um wide to keep junctions off the bottom plates; the four hold switches are 2 um wide, which keeps the stack's time constant into Cin near 5 ns at ss_cold.

Each bottom plate carries an estimated wire load of 23 fF (metal3 over field: 13.5 fF of area and 5.4 fF of edge for a 33 um plate, with 4 fF of routing), and each top 3 fF of routing.

Precharge
---------

Before each hold the precharge capacitors share their charge with the bottom plates b2 and b3, from the lines PCP and PCN that the downconverter drives to VCM +- (OUTP - OUTN)/8. Only the total charge restored counts, so b1 has no precharge capacitor.

- C_PC3 is one 4.3 um unit (about 40 fF).
- C_PC2 is the binary trim bank: units of 1.58, 2.3, 3.31 and 4.75 um (about 6, 12, 24 and 48 fF), each behind an NMOS on its TRIM pin. C_PC2 shares with a bottom plate of about 30 fF, so the step shrinks as the code rises, from about 7 nS of input conductance near code 1 to about 1 nS at code 8 (doc/trim_search.csv).

After each hold, and before the stage samples again, every bottom plate of the stage is put on VCM with its top floating (VA for stage A, VB for stage B). The charge that a bottom plate held in hold then goes to VCM instead of the opposite pin, which cuts the input current that the precharge must cancel. Each bottom plate has its own NMOS of W/L 0.42/0.3 to VCM. The sequencer makes VA and VB on the falling clock edge, because the two idle cycles between a hold and the next sampling leave no room for a whole phase with an idle cycle on each side.

.. list-table:: Bottom-plate phases
   :header-rows: 1

   * - Phase
     - From
     - To
   * - VA (stage A bottom plates to VCM)
     - middle of cycle 15
     - middle of cycle 0
   * - VB (stage B bottom plates to VCM)
     - middle of cycle 7
     - middle of cycle 8

Hold A ends at the start of cycle 15 and sampling A starts with cycle 1, so VA keeps half a cycle from each. VB sits the same way between hold B (cycles 2 to 6) and sampling B (cycles 9 to 14). Every other phase is unchanged.

The plan asked for precharge units of at least 8 um a side. An 8 um unit is 133 fF, far above the 6 to 48 fF of the bank and the 40 fF of C_PC3, so no precharge unit is that large now, and the small units move more with the MIM corner (see below).

Movement of the null
--------------------

The first cut (no VCM phase, C_PC3 of 266 fF, 125 fF downconverter units) gave R_in of 32.3, 148.6 and 28.9 MOhm at tt, ss_cold and ff_hot with code 0, so the null moved by 24 nS of input conductance between tt and ss_cold. We split the corners at code 0 (rin testbench, schematic) and changed one term at a time from tt. Negative changes move toward over-compensation.

.. list-table:: Conductance change at code 0 against tt (first cut, schematic)
   :header-rows: 1

   * - Term
     - Run
     - R_in (MOhm)
     - Change (nS)
   * - none
     - tt, 1.8 V, 27 C
     - 32.3
     - 0
   * - process
     - ss / ff
     - 33.9 / 32.8
     - -1.4 / -0.5
   * - temperature
     - -40 C / 85 C
     - 33.3 / 31.7
     - -1.0 / +0.6
   * - supply
     - 1.62 V / 1.98 V
     - 54.6 / 32.2
     - -12.7 / +0.1
   * - MIM corner
     - cap high / cap low (res high)
     - 36.5 / 28.0
     - -3.5 / +4.7
   * - resistor corner
     - res high against res low (cap high, cap low)
     - 36.5 against 37.5, 28.0 against 28.5
     - +0.8, +0.6
   * - supply on the analog blocks alone
     - 1.62 V, drivers at 1.8 V
     - 32.2
     - +0.1
   * - switch charge in the array
     - 1.8 V, array drivers at 1.62 V
     - 31.1
     - +1.2
   * - precharge line accuracy
     - 1.8 V, downconverter drivers at 1.62 V
     - 62.9
     - -15.1
   * - all of ss_cold
     - ss, 1.62 V, -40 C, res and cap high
     - 148.6
     - -24.2
   * - all of ff_hot
     - ff, 1.98 V, 85 C, res and cap low
     - 28.9
     - +3.7

The supply term is almost all precharge line accuracy. At 1.62 V the downconverter's transmission gates sit near their dead band at CTA1's output level, and one case of the downconv testbench at the rin testbench's operating point (outputs at 0.93 V +- 87.5 mV) gave a line 8.9% larger than at 1.8 V. The array's own switch charge moves the null by about 1 nS and the resistor corner by less. The terms do not add up at ss_cold: the sum of the split terms is -18.5 nS against -24.2 nS for the whole corner.

The repairs, in the order they were tried (rin testbench, schematic):

- Bottom plates on VCM before sampling moved the whole curve by -27 nS at tt (code 0 went from 32.3 to 271 MOhm), but the supply term stayed at -13 nS.
- 250 fF downconverter units and a C_PC3 of 30 fF gave, at code 0, 48.0 nS at tt, -6.9 nS with the supply at 1.62 V, -13.4 nS at ss_cold and +5.2 nS at ff_hot, and put the null near code 14, where the bank's step is about 1 nS.
- C_PC3 of 40 fF brought the null toward the middle of the bank. At code 2 R_in was 49.6, 534 and 35.8 MOhm at tt, ss_cold and ff_hot, a spread of 26 nS, as large as the first cut's.
- 500 fF downconverter units cut the move to ss_cold at code 2 from -18.3 nS to -11.8 nS (60.4 MOhm at tt, 211 MOhm at ss_cold).

The trim search at tt (doc/trim_search.csv) finds the sign change between codes 5 and 6 and commits code 2, the last with at least 15 nS of input conductance. At that code R_in holds at least 40 MOhm at every corner and crossing we ran, but only just at ff_hot and with res and cap low, and the stretch of 100 MOhm at tt is missed.

.. list-table:: R_in with the committed code 2 (rin testbench, schematic)
   :header-rows: 1

   * - Corner
     - R_in (MOhm)
     - Conductance (nS)
   * - tt
     - 58.7
     - 17.1
   * - ss_cold (ss, 1.62 V, -40 C, res and cap high)
     - 167.9
     - 6.0
   * - ff_hot (ff, 1.98 V, 85 C, res and cap low)
     - 40.1
     - 24.9
   * - ss, 1.62 V, -40 C
     - 70.6
     - 14.2
   * - ff, 1.62 V, 85 C
     - 68.9
     - 14.5
   * - ss, 1.62 V, 85 C
     - 71.4
     - 14.0
   * - ss, 1.62 V, -40 C, res and cap low
     - 42.6
     - 23.5
   * - ff, 1.98 V, 85 C, res and cap high
     - 124.4
     - 8.0

The MIM corner is now the largest term: about 8 nS each way, against 3 to 4 nS in the first cut, because C_PC3 and the bank are no longer much larger than the bottom plates they share with. A trim that changes the line's gain by a ratio of MIM capacitors, with C_PC3 large again, would take most of it out and is the next step. The extracted bottom plates will move the null again, so the trim search must be rerun on the extracted array.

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
   * - VCM
     - input common mode, where VA and VB put the bottom plates
   * - VA, VB
     - stage A and stage B bottom plates to VCM
