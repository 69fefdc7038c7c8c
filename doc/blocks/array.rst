DTLNA array
===========

alcove_array holds four series-parallel stages (P and N paths, stages A and B), each of three 2 pF sampling capacitors (cap_mim_m3_1, 31.5 um square), and the precharge capacitors of the IRB loop. A P-path stage samples with its tops on INP and its bottoms on INN. In hold its bottom b1 goes to INP and the three capacitors are stacked, so the top of C3 reaches INP + 3 (INP - INN) and drives CTA1's input plate XP. The N path is the mirror, so XP - XN = 7 (INP - INN) with no bottom-plate loss.


Every switch is nfet_01v8 at L = 0.3 um. The nodes stay within 0.35 to 0.6 V, so the gates see at least 1 V of drive at 1.62 V. Sample and precharge switches are 1 um and 0.5 um wide and the VCM switches 0.42 um, to keep junctions off the bottom plates. The four hold switches are 2 um wide, which keeps the stack's time constant into Cin near 5 ns at ss_cold.

The schematic carries no wire loads. The array is drawn (see Layout below), and its figures come from the extracted netlist.

Precharge
---------

Before each hold the precharge capacitors share their charge with the bottom plates b2 and b3, from the lines PCP and PCN that the downconverter drives to VCM +- (OUTP - OUTN)/8. Only the total charge restored counts, so b1 has no precharge capacitor.

- C_PC3 is one 7.6 um unit (about 120 fF). On the schematic 40 fF put the null between codes 5 and 6, but the drawn array's bottom plates and couplings draw more charge from the pins, and with 40 fF R_in on the extracted array rose only from 9.1 to 20.6 MOhm over the whole bank at tt. The 7.6 um unit was sized to put the null near code 7 on the extracted array (rin at tt, codes 0 and 15, 35.9 and -35.5 MOhm). The search with six-cycle sampling then found the sign change between codes 5 and 6, and on the present design it lies between codes 6 and 7 (trim search of 2026-12-21, doc/trim_search.csv).
- C_PC2 is the binary trim bank: units of 1.58, 2.3, 3.31 and 4.75 um (about 6, 12, 24 and 48 fF), each behind an NMOS on its TRIM pin. C_PC2 shares with a bottom plate of about 30 fF, so the step shrinks as the code rises, from 5 to 8 nS of input conductance near code 1 to 1.5 to 4 nS past code 7 (trim search of 2026-12-21, doc/trim_search.csv).

After each hold, and before the stage samples again, every bottom plate of the stage is put on VCM with its top floating (VA for stage A, VB for stage B). The charge that a bottom plate held in hold then goes to VCM instead of the opposite pin, which cuts the input current that the precharge must cancel. Each bottom plate has its own NMOS of W/L 0.42/0.3 to VCM, which settles a plate in a few ns.

Sampling and the VCM phases use both clock edges. The 100 kOhm source settles a stage's 12 pF with a time constant of 2.4 us, so the stage keeps about 21% of the charge that a hold exchanged with CTA1's input after six cycles of sampling, and 16% after seven. That memory set the wake-up's slow tail (see the design failures). Sampling therefore runs for seven cycles, from the middle of cycle 0 to the middle of cycle 7 for stage A, and VA takes the half cycle before it.

.. list-table:: Sampling and bottom-plate phases
   :header-rows: 1

   * - Phase
     - From
     - To
   * - VA (stage A bottom plates to VCM)
     - middle of cycle 15
     - end of cycle 15
   * - SA (stage A sampling)
     - middle of cycle 0
     - middle of cycle 7
   * - VB (stage B bottom plates to VCM)
     - middle of cycle 7
     - end of cycle 7
   * - SB (stage B sampling)
     - middle of cycle 8
     - middle of cycle 15

Hold A ends at the end of cycle 14 and precharge A starts with cycle 8, so every pair of phases on stage A's plates keeps half a cycle apart, and stage B sits the same way eight cycles later. Every other phase is on whole cycles.

The plan asked for precharge units of at least 8 um a side. An 8 um unit is 133 fF, above the 6 to 48 fF of the bank and the 120 fF of C_PC3, so no precharge unit is that large, and the small units move more with the MIM corner (see below).

Movement of the null
--------------------

The first cut (no VCM phase, C_PC3 of 266 fF, 125 fF downconverter units) gave R_in of 32.3, 148.6 and 28.9 MOhm at tt, ss_cold and ff_hot with code 0, so the null moved by 24 nS of input conductance between tt and ss_cold. We split the corners at code 0 (development runs of the rin testbench, schematic) and changed one term at a time from tt. Negative changes move toward over-compensation.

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

On the schematic the trim search at tt (codes 1 to 8) found the sign change between codes 5 and 6 and chose code 2, the last with at least 15 nS of input conductance. At that code R_in held at least 40 MOhm at every corner and crossing we ran, but only just at ff_hot and with res and cap low, and the stretch of 100 MOhm at tt was missed.

.. list-table:: R_in with code 2 on the schematic (development runs of rin, C_PC3 of 40 fF)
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

The MIM corner was then the largest term: about 8 nS each way, against 3 to 4 nS in the first cut, because C_PC3 and the bank are no longer much larger than the bottom plates they share with. A trim that changes the line's gain by a ratio of MIM capacitors, with C_PC3 large again, would take most of it out. The extracted bottom plates moved the null again, so the trim search now runs on the extracted array (below).

On the extracted array
~~~~~~~~~~~~~~~~~~~~~~

The figures above are from the schematic with estimated wire loads. The drawn array adds couplings between neighbouring tracks and units that draw charge from the pins in sampling, and with C_PC3 at 40 fF the null left the bank (R_in of 9.1 MOhm at code 0 and 20.6 MOhm at code 15 at tt). C_PC3 is now a 7.6 um unit, about 120 fF. With six-cycle sampling the trim search on the extracted array found the sign change between codes 5 and 6 and committed code 0 (35.9, 122.6 and 24.2 MOhm at tt, ss_cold and ff_hot, a spread of 33 nS). Seven-cycle sampling leaves less of each hold's charge on the stage, which moved the curve by about 6 nS at tt and cut the spread. With the downconverter's series gates of 1 and 2 um the search found the sign change between codes 7 and 8 and committed code 1, the last with at least 25 nS, and the figures below in the first table are of that design.

.. list-table:: R_in with code 1 and the series gates of 1 and 2 um (CI run on 8edc822, extracted array, other blocks schematic)
   :header-rows: 1

   * - Corner
     - R_in (MOhm)
     - Conductance (nS)
   * - tt
     - 38.1
     - 26.3
   * - ss_cold
     - 139.5
     - 7.2
   * - ff_hot
     - 30.0
     - 33.3

The null moved 26 nS from ss_cold to ff_hot, more than the 25 nS that 40 MOhm on both sides allows, so the 40 MOhm target was met at ss_cold alone and the stretch was missed. The crossing and mismatch runs are of that design.

We split the corners again on the extracted array with code 1 and the series gates of 1 and 2 um, and changed one term at a time from tt (development runs of rin with signoff sim, extracted array, other blocks schematic).

.. list-table:: Conductance change at code 1 against tt (extracted array, series gates of 1 and 2 um)
   :header-rows: 1

   * - Term
     - Run
     - R_in (MOhm)
     - Change (nS)
   * - none
     - tt, 1.8 V, 27 C
     - 38.1
     - 0
   * - process
     - ss / ff
     - 43.6 / 40.4
     - -3.4 / -1.5
   * - temperature
     - -40 C / 85 C
     - 39.1 / 39.0
     - -0.7 / -0.6
   * - both supplies
     - 1.62 V / 1.98 V
     - 72.9 / 40.5
     - -12.6 / -1.6
   * - VDDA alone, VDDD at 1.8 V
     - 1.62 V
     - 76.3
     - -13.2
   * - VDDD alone, VDDA at 1.8 V
     - 1.62 V
     - 35.7
     - +1.8
   * - passives (res and cap together)
     - high / low
     - 69.1 / 26.3
     - -11.8 / +11.7
   * - whole corner
     - ss_cold / ff_hot
     - 139.5 / 30.0
     - -19.1 / +7.0

Two terms set the spread of that design: the MIM corner, about 12 nS each way, and VDDA at 1.62 V, 13 nS toward over-compensation. We found the supply term by moving one block at a time, or one driver group, to a separate 1.8 V supply with VDDA at 1.62 V and VDDD at 1.8 V (development runs of rin, extracted array).

.. list-table:: R_in with VDDA at 1.62 V and one part on 1.8 V (code 1, series gates of 1 and 2 um)
   :header-rows: 1

   * - On 1.8 V
     - R_in (MOhm)
     - Change against VDDA at 1.62 V (nS)
   * - nothing
     - 76.3
     - 0
   * - all switch drivers
     - 37.8
     - +13.4
   * - downconverter (its own supply pin)
     - 77.0
     - -0.1
   * - CTA1 and bias (power-down switches' supply)
     - 78.1
     - -0.3
   * - drivers of SA and SB
     - 72.5
     - +0.7
   * - drivers of HA and HB
     - 74.6
     - +0.3
   * - drivers of PA and PB
     - 77.4
     - -0.2
   * - drivers of VA and VB
     - 344
     - -10.2
   * - driver of DS
     - 35.3
     - +15.3
   * - driver of DP
     - 77.8
     - -0.3
   * - driver of DR
     - 76.3
     - 0

The supply term is the level of DS, the gate drive of the downconverter's series transmission gates. Near 0.85 V those gates are close to their dead band at 1.62 V, and the charge they leave on the string as DS opens changes with the signal and with VDDA. The downconv testbench, whose cases hold the outputs 0.4 to 0.7 V apart, moved its line by at most 0.7% of full scale between 1.8 and 1.62 V (development runs), so the effect shows mainly at the small output differences of the rin testbench. The size of the series gates sets it.

.. list-table:: R_in at code 1 against the series gates' size (development runs of rin, extracted array)
   :header-rows: 1

   * - Series gates (NMOS / PMOS W, L = 0.15 um)
     - tt
     - VDDA at 1.62 V
     - ss_cold
     - ff_hot
   * - 2 / 4 um
     - 31.9 MOhm (31.4 nS)
     - 85.2 MOhm (11.7 nS)
     - not run
     - not run
   * - 1 / 2 um (until now)
     - 38.1 MOhm (26.3 nS)
     - 76.3 MOhm (13.1 nS)
     - 139.5 MOhm (7.2 nS)
     - 30.0 MOhm (33.3 nS)
   * - 0.5 / 1 um (now)
     - 42.4 MOhm (23.6 nS)
     - 53.0 MOhm (18.9 nS)
     - 43.8 MOhm (22.8 nS)
     - 32.4 MOhm (30.9 nS)

With the half-size gates the null moved 8 nS from ss_cold to ff_hot instead of 26 nS (development runs above), and the downconv testbench still settled in 0.94 frames at tt and ss_cold. The series gates are 0.5 and 1 um wide. At ss_cold with the outputs near 0.95 V their standard NMOS was off and the string ended DS 6.2% short, so the NMOS became low-Vt at the same size (downconverter notes). That made the line at 1.62 V as accurate as at 1.8 V, and at code 2 the null moved toward over-compensation from tt to ss_cold by 17.9 nS instead of 1.2 nS. Over the corners and the four crossings that were run the null spread less than before, 23.6 nS against 39 nS (development runs of rin at code 2):

.. list-table:: Input conductance at code 2 against the series NMOS (development runs of rin, extracted array; the corners of the low-Vt column from the CI run on 719dcc6)
   :header-rows: 1

   * - Corner or crossing
     - Standard NMOS (nS)
     - Low-Vt NMOS (nS)
   * - tt
     - 18.4
     - 21.6
   * - ss_cold
     - 17.2
     - 3.75
   * - ff_hot
     - 26.4
     - 26.9
   * - ff, 1.62 V, passives high, -40 C
     - 1.06
     - 9.7
   * - ff, 1.62 V, passives high, 85 C
     - 4.23
     - 9.0
   * - ss, 1.62 V, passives low, -40 C
     - 40.2
     - 27.3
   * - ss, 1.62 V, -40 C
     -
     - 15.2

The trim search on this design (trim search of 2026-12-21, doc/trim_search.csv, make trim) finds the sign change between codes 7 and 8. The guard is 21 nS: the 17.9 nS of ss_cold and the 2.7 nS that mismatch moved the null in the five samples at tt of the earlier design (CI run on 1f13f61). The search commits code 2 (21.6 nS), and code 3 (16.1 nS) would put ss_cold past the null. The five mismatch samples at tt of this design moved the null by at most 0.8 nS toward over-compensation.

.. list-table:: R_in with the committed code 2 (CI run on 719dcc6, extracted array, other blocks schematic)
   :header-rows: 1

   * - Corner
     - R_in (MOhm)
     - Conductance (nS)
   * - tt
     - 46.4
     - 21.6
   * - ss_cold
     - 266
     - 3.75
   * - ff_hot
     - 37.2
     - 26.9
   * - tt, five mismatch samples
     - 46.0 to 48.2
     - 20.7 to 21.7

The 40 MOhm target is missed at ff_hot by 2.8 MOhm, and the stretch of 100 MOhm at tt is missed. The null spreads 23 nS between ss_cold and ff_hot, so no code keeps the conductance positive at ss_cold and at most 25 nS (40 MOhm) at ff_hot with mismatch on both sides. The MIM corner term is the one left to take out, with a trim that sets the line's gain by a ratio of MIM capacitors. The crossing and mismatch runs of make crossings were not repeated on this design.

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
     - common mode, to which the bottom plates are reset
   * - VA, VB
     - bottom-plate reset of stages A and B

Layout
------

The array is drawn by a klayout.db script (layout/alcove_array.py, built by ``make layout``) and checked in its own signoff configuration: Magic and KLayout DRC, netgen LVS, Magic extraction (capacitance only) and the array bench at tt, ss_cold and ff_hot on the extracted netlist. ``make plot`` draws doc/array_layout.png from the GDS.

.. image:: ../array_layout.png

Each 2 pF capacitor is drawn as two 15.75 um by 31.5 um units, which netgen merges back into the schematic's W = 31.5 um device. The 24 units sit in two rows of twelve with a routing channel between them:

- Every capacitor has its two units at point-symmetric places (column c of the lower row and column 11 - c of the upper row), so all twelve capacitors share the array's centre as their centroid.
- The P units fill the left half of the lower row and the N units its right half, and the upper row is the reverse, so the N path is the mirror image of the P path about the vertical axis. The switches of the P stages are placed left of the axis and those of the N stages at the mirrored places.
- Columns 0 to 5 from the edge carry C1 of A, C1 of B, C2 of B, C2 of A, C3 of A and C3 of B. This keeps the tracks of stages A and B close in length.
- A ring of 32 dummy units, with both plates on VSSA, surrounds the active units. A met2 VSSA ring lies under their plate extensions.

In the channel every horizontal run is met1 and every vertical run met2. Each unit brings its bottom plate out on a met3 tab and its top plate on met4 down to a met3 island 1.4 um clear of the bottom plate (capm.2b). A met2 drop then reaches the net's own track. Each stage's six tracks run in stack order (b1 t1 b2 t2 b3 t3), because then every neighbouring pair is either one capacitor or is shorted in hold and costs no gain. The stages are paired b1 to b1, PA with NB and PB with NA, because those two plates are on the same pin in every phase (INN while stage A holds, INP while stage B holds), so their coupling draws no charge. No bottom-plate track runs beside VSSA, and all four stages see the same neighbours. Below the tracks lie the 60 switches in one row with a substrate tap and the eight phase lines. Switches are placed only where no unit's drop passes. Each VCM switch sits just inside the sampling switch of its plate and joins that switch's contacts in li, so the bottom plate gains the junction of a 0.42 um device and no drop of its own.

The lowest ten tracks carry the nets that must not couple unequally into the inputs or the outputs. From the switch row upward they are VCM, a VSSA shield, INP, INN, a shield, a second VCM track, the precharge lines (pc2p and pc3p left of the axis, pc2n and pc3n right of it), a shield, the outputs (XP left, XN right) and the shield below the first stage pair. The precharge nets jump when DP rises at the start of the last cycle of each hold, so the inputs and outputs each lie between two shields. Because the precharge tracks are low, their drops from the switches are short, and every wire of theirs that crosses one input track crosses the other as well. The outputs' shields add about 7 fF to VSSA on XP and XN, in place of the same coupling to pc2p and pc2n.

VCM takes the bottom plates' charge each time VA or VB rises, so it is kept off the inputs like the precharge lines. The VCM switches' drops end on the lower track and cross no other. A single VCM track under the lowest shield left INP one track nearer to it than INN, which gave 1.49 fF against 1.21 fF. The second VCM track above the inputs' upper shield makes the two distances equal, and the two tracks are joined by met2 outside the ring at each end. It costs 0.7 um of channel and 0.2 to 0.3 fF of coupling from each bottom plate to VCM, and the array gain at tt moved by less than 0.01 dB. VA and VB run with the other phase lines under the switch row.

The precharge groups lie below the main array on one shared VSSA bottom plate. Every unit there is single and has no centroid to share with its partner, so the P and N units sit in mirror pairs about the axis: the bank largest innermost, then C_PC3, then a dummy unit of C_PC3's size at each end. The side of C_PC3 is one parameter of the script (PC3), and the strip's height follows the largest unit, which is now C_PC3 at 7.6 um. The four precharge lines climb outside the ring to the channel, P on the left and N on the right.

Ports are labelled on met1 at the left and right edges (XN and PCN on the right, the rest on the left), and VSSA on the ring. VCM, VA and VB are labelled on the left with the phase lines. A new switch is one more entry in the script's switch list, and the placer finds it a free place in the row. The bottom-plate reset made the channel 2.8 um taller (two phase lines and two VCM tracks).

The figures below are from the netlist that ``signoff run signoff/alcove_array.toml`` extracted (Magic, capacitance only) from the drawing of the commit "Run VCM on both sides of the inputs so INP and INN see it alike", which had C_PC3 of 40 fF. The present drawing differs from it in the side of C_PC3 alone, and its extraction has not been tabled.

.. list-table:: Extracted capacitance to VSSA (fF)
   :header-rows: 1

   * - Node
     - PA
     - PB
     - NA
     - NB
   * - b1
     - 29.6
     - 25.1
     - 30.1
     - 24.6
   * - b2
     - 22.9
     - 23.8
     - 23.6
     - 23.2
   * - b3
     - 21.7
     - 23.1
     - 22.5
     - 22.8
   * - t1, t2, t3
     - 16.4, 8.1, 11.3
     - 11.0, 11.0, 13.5
     - 17.0, 8.6, 12.1
     - 10.5, 10.7, 13.3

.. list-table:: Extracted capacitance to VSSA of the shared nodes (fF)
   :header-rows: 1

   * - XP, XN
     - INP, INN
     - pc2p, pc2n
     - pc3p, pc3n
     - PCP, PCN
     - VCM
   * - 15.0, 15.0
     - 24.7, 24.8
     - 12.8, 12.9
     - 22.6, 22.7
     - 7.0, 7.1
     - 56.9

The six bottom plates of the P path total 146.2 fF and those of the N path 146.8 fF. Weighted by their swing in hold (b1 + 2 b2 + 3 b3), stage A carries 140.5 fF and stage B 142.0 fF on the P path. The met3 plates of a capacitor's two units alone come to about 21 fF (area and edge), so b2, b3 and stage B's b1 are close to that floor. Each bottom plate also couples 0.57 to 0.90 fF to VCM (mostly where its drop crosses the two VCM tracks) and 0.16 to 0.30 fF to its own VA or VB. These couplings are equal on the P and N paths within 1 aF. The bottom plates to VSSA are within 0.4 fF of the drawing before, and pc2p and pc2n have 7 fF less, because their track now lies beside VCM instead of a shield.

The nets that switch inside the valid window couple to the inputs as follows. DP, PCP, PCN and the trim lines have no coupling to INP, INN, XP or XN.

.. list-table:: Extracted coupling of the inputs and outputs to the switching nets (aF)
   :header-rows: 1

   * - Node
     - pc2p
     - pc2n
     - pc3p
     - pc3n
     - VCM
     - VA
     - VB
   * - INP
     - 172
     - 172
     - 178
     - 178
     - 1624
     - 3
     - 6
   * - INN
     - 173
     - 173
     - 178
     - 179
     - 1626
     - 3
     - 5
   * - XP
     - 53
     - 0
     - 138
     - 0
     - 272
     - 0
     - 0
   * - XN
     - 0
     - 53
     - 0
     - 138
     - 272
     - 0
     - 0

The precharge couplings come from the crossings of the precharge drops and side routes with the input tracks. In the drawing before, INN lay one track nearer the precharge lines than INP and carried about 50 aF more from pc2p and pc2n. The upper VCM track now lies between them, and INP and INN match within 1 aF. The VCM couplings come mostly from the input drops that cross the lower VCM track and from each input's run beside its VCM track behind a shield. Earlier still, INP had 7.3 fF to pc3p and 7.2 fF to pc3n, and INN 7.2 fF to each of pc2p and pc2n, and XP and XN had 7.1 fF to pc2p and pc2n. Every coupling of a stage's plates to the precharge nets is equal on the P and N paths within 1 aF.

On that drawing, with C_PC3 of 40 fF and six-cycle sampling, the macro's rin bench at tt with code 0 (``signoff sim signoff/alcove.toml rin --samples 0``, extracted array, other blocks as schematics) gave 9.1 MOhm, a DC gain of 30.47 dB and a valid_ripple of 0.158%. Before the bottom-plate reset, the same bench gave 10.0 MOhm, a DC gain of 30.67 dB and a valid_ripple of 0.084%. The drawing before that, with the precharge tracks beside the inputs, gave 10.9 MOhm and 0.42%. On that drawing, two runs of the same bench on edited copies of the extracted netlist showed where R_in goes: without the bottom plates' capacitance to VSSA it gave 53.3 MOhm, and without the coupling between different nets (each unit's own plates kept) 28.5 MOhm.

Two other channels were run on the same bench. Ordering each stage b1 t1 t2 b2 b3 t3 puts every bottom-plate track beside its own top plate or a plate on its own pin in sampling. It cut t1 to b2 from 8 to 12 fF to 2 to 3 fF and t2 to b3 from 6 to 7 fF to 1 to 3 fF, but t1 to t2 and b2 to b3 grew by as much, and in hold those two lie across C2, which then shares its charge with them. That charge is drawn from the pins in the next sampling phase just as t1 to b2 draws it. The order gave 10.0 MOhm, the same figure, and 0.02 dB less array gain at tt, so it was not kept. An empty pitch at each of the eight places where one capacitor's tracks meet the next cut those couplings by about 40%, but the taller channel added more to the plates' capacitance to VSSA, and R_in fell to 9.1 MOhm. In both cases the charge drawn is set by the total a plate sees outside its own capacitor, not by which neighbour it is.

In the first drawing b1 ran beside a shield for its whole length and had 36 to 42 fF, and INP, with no neighbour on its lower side, had 14.0 fF against 7.9 fF on INN.

C1 of stage A has both its units in the edge columns, next to the side dummies, whose plates are VSSA. Its b1 and t1 therefore carry about 4 fF more than stage B's. Every capacitor has one unit in column c and the other in column 11 - c, so one capacitor of each path always sits at the edge, and another order only moves the excess (with C2 of stage A at the edge, its b2 had 30.0 fF). Moving the side dummies 3 um further out saved 0.9 fF and was not kept. The switches sit at the centre of the channel, which every capacitor's tracks cross anyway, so placing them near their own units would not shorten any track.

Magic counts the met4 over met3 overlap inside each unit as wiring, about 46 fF a unit, so each extracted Cs has about 92 fF (4.6%) in parallel that the kit's MIM model already holds. The kit's Magic tech file places the MIM planes after all metals in its plane order, so the capm top plate does not screen met4 from met3 during extraction, and the overlap is counted at 84 aF/um2 plus 70.5 aF/um of met4 edge. On silicon the top plate, which is at the potential of met4, screens that field. The kit's own Magic generator for cap_mim_m3_1 covers the whole contact area with met4 (contact coverage 100% by default), and under these rules met4 strips over the via3 columns would trade the area term for an edge term of about the same size. Only a single narrow contact strip would remove most of it, and then the top plate current spreads through capm, whose resistance the model does not hold. The drawing therefore keeps full met4.

.. list-table:: array_gain, extracted layout (dB, limit 15.02 to 18.02)
   :header-rows: 1

   * - tt
     - ss_cold
     - ff_hot
   * - 16.81
     - 16.76
     - 16.79

These are from the clean-clone CI run on commit 1f13f61, with C_PC3 of 120 fF and seven-cycle sampling. With six-cycle sampling the CI run on e062e36 gave 16.99, 16.74 and 16.98 dB. With C_PC3 of 40 fF and six-cycle sampling the drawing gave 16.76, 16.51 and 16.74 dB, and the same bench gave 17.71 dB at tt on its schematic with no wire loads. The drawing before the bottom-plate reset gave 17.17 dB at tt against 17.69 dB on its schematic, so the reset makes the stack more sensitive to the plates' parasitics. With every coupling to VCM, VA and VB taken out of the extracted netlist the bench gave 16.88 dB at tt (development run on the drawing with C_PC3 of 40 fF, six-cycle sampling). The drawn array covers 50,525 um2 with C_PC3 of 120 fF (alcove_array.area_um2 in the CI run on 1f13f61), 49,801 um2 with 40 fF.
