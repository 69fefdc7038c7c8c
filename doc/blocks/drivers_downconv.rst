Switch drivers and M:1 downconverter
====================================

Switch drivers
--------------

alcove_drivers turns each sequencer phase into a true and a complementary VDDA-level net with two inverters. The first gives X_B and drives the second, which gives X. Both are long-channel devices, so the edge into each net's load lands near 5 to 20 ns at every corner without a current limiter, and every off device is at least 1.2 um long against leakage. The NMOS are longer than the PMOS to match rise and fall.

The first cut had current-limited output stages (twelve devices a phase, 120 in all). They held the edges tighter but cost a third of the whole macro's device evaluations, and the chain bench ran at 26 us of simulated time a CPU minute. Two inverters a phase, with the smaller downconverter, brought it to about 147 us a CPU minute at the time (74 devices in both blocks, 82 now with VA and VB).

.. list-table:: alcove_drivers ports
   :header-rows: 1

   * - Port
     - Function
   * - VDDA, VSSA
     - supply, ground
   * - SA_I PA_I HA_I SB_I PB_I HB_I DS_I DP_I DR_I RST_I EN_I VA_I VB_I
     - sequencer phases from the bridges, VDDD level
   * - SA PA HA SB PB HB, each with _B
     - DTLNA sample, precharge and hold phases and their complements
   * - DS DP DR, each with _B
     - downconverter series, parallel and reset phases and their complements
   * - RST RST_B
     - CTA1 reset and its complement
   * - VA VB, each with _B
     - bottom plates of stage A or B to VCM, and their complements
   * - EN_A EN_A_B
     - analog enable and its complement

.. list-table:: Output stage and assumed load
   :header-rows: 1

   * - Nets
     - Load (fF)
     - PMOS W/L, NMOS W/L (um)
   * - SA HA SB HB DP
     - 150 to 200
     - 1.68/1.2, 0.84/3
   * - PA PB DS DR RST EN_A
     - 50 to 100
     - 0.84/1.2, 0.42/3
   * - VA VB
     - 20
     - 0.84/1.2, 0.42/3
   * - every _B net (first inverter)
     - 30 to 50
     - 0.84/2.5, 0.42/3.5

M:1 downconverter
-----------------

alcove_downconv holds eight 500 fF units (cap_mim_m3_1, 15.7 um square). In the series phase (DS) they form one string from OUTP to OUTN. In the parallel phase (DP) the tops of C1 to C4 go to PCP, the tops of C5 to C8 go to PCN, and every bottom goes to VCM, so PCP and PCN sit at VCM +- (OUTP - OUTN)/8 and swing +-87.5 mV at full scale.

The string alternates the two groups (C1 C5 C2 C6 C3 C7 C4 C8 from OUTP), and each pair shares its bottom plate (m1 to m4), so only five series switches remain. The P tops and the N tops sit, on average, at the same level in the string, which keeps the top-plate parasitics from giving a first-order gain error.

The series string fixes only the sum of the eight drops. The split into a P group and an N group leaves their difference, which is the common mode of the two lines, free, so switch charge would add up from frame to frame. Every cap is therefore emptied (top to bottom) in a reset phase DR, two cycles before each series phase (frame cycles 1 and 9). DR is a sequencer output of its own.

The series switches see 0.45 to 1.15 V. They are transmission gates of W/L 0.5/0.15 (low-Vt NMOS) and 1/0.15 (PMOS). With a standard NMOS both devices were weakest near 0.85 to 0.95 V at ss_cold, where the first cut's gates of twice this size had about 0.9 MOhm. Into the 63 fF string and the 500 fF units even half that size settled inside the two cycles of DS over most of the range, but with the outputs at 0.95 V +- 87.5 mV at ss_cold the standard NMOS was off and the PMOS barely on, the string ended DS 6.2% short, and the line missed its row by 0.06% (CI run on 80e8354). Wider gates settle the string but add to the DS-level term of the R_in null (below and in the array notes), because the channel charge that an NMOS leaves on the string grows with its width and the DS level. A low-Vt NMOS of the same size conducts at 0.95 V and 1.62 V and leaves the same charge per volt of DS. Development runs of that case at ss_cold (OUTP high):

.. list-table:: Line short of (OUTP - OUTN)/4 at 0.95 V common mode, ss_cold, against the series gates (development runs, extracted array)
   :header-rows: 1

   * - Series gate
     - Line short (%)
   * - NMOS 0.5 um, PMOS 1 um, standard Vt (before)
     - 10.06
   * - NMOS 0.75 um
     - 6.95
   * - NMOS 1 um
     - 6.35
   * - PMOS 2 um
     - 7.52
   * - NMOS 0.75 um, PMOS 1.5 um
     - 6.08
   * - low-Vt NMOS 0.5 um (now)
     - 3.67

With the low-Vt NMOS the dead band of design review R7 costs no frames (frames_1pct at the three corners in the table below), and the string settles within DS over the whole output range at ss_cold.

The units were 125 fF in the first cut. Two things made them grow. Against the array's real line load the parallel phase left too much of the old line behind (see the testbench below). And at 1.62 V the gates' switching charge moved the line by 9% at CTA1's output level (0.93 V common mode), which moved the R_in null by about 13 nS. The gates are weak there at 1.62 V, and the charge they leave on the string when DS opens changes with the supply. The change on the line falls with the unit size: 2.7% with 250 fF units and 0.8% with 500 fF units at 1.62 V (one case of the downconv testbench at 0.93 V +- 87.5 mV, first array load). With the whole macro at code 2 the null moved 18.3 nS from tt to ss_cold with 250 fF units and 11.8 nS with 500 fF units (rin on the schematic with C_PC3 of 40 fF). On the extracted array the same charge still set most of the null's move to ss_cold, 13 nS with VDDA at 1.62 V alone, because the rin testbench holds the outputs only 175 mV apart. The series gates were then halved: with code 1 the null moved 4.7 nS with VDDA at 1.62 V alone and 0.8 nS from tt to ss_cold, against 13.2 and 19.1 nS with the larger gates (development runs of rin, extracted array; the split is in the array notes).

The string now takes 63 fF from each CTA1 output when DS closes, four times the first cut's. That charge shows as a step on the outputs at the start of each series phase, which has not been measured with these units. Larger gates were tried: W/L of 3/0.3 and 6/0.3 doubled the line error through their junctions and channel charge. After the parallel phase every plate sits within 0.35 to 0.6 V, so the parallel and reset switches are plain NMOS at L = 0.3 um.

A first cut with bootstrapped series switches (130 devices, with a local delay line ordering the edges) gave a line error below 1% of full scale, but put up to 2.24 V across devices at ff_hot during switching, needed Gear integration, and made the macro about four times slower to simulate. It is recorded in the failure notes.

Every plate carries an estimated wire load: each shared bottom pair 13 fF (metal3 over field with its routing) and each top 1 fF.

.. list-table:: alcove_downconv ports
   :header-rows: 1

   * - Port
     - Function
   * - VDDA, VSSA
     - supply, ground
   * - VCM
     - 0.45 V reference of the lines
   * - OUTP, OUTN
     - CTA1 outputs, sampled in DS
   * - PCP, PCN
     - precharge lines, driven in DP
   * - DS, DS_B
     - series phase and complement
   * - DP
     - parallel phase
   * - DR
     - reset phase

The downconverter testbench is one deck an output case (benches/downconv), each with its own VCM source, drivers, downconverter and whole alcove_array. It drives OUTP and OUTN as DC levels through 250 kOhm with 1 pF each (CTA1's closed-loop output) and runs every phase of the frame through alcove_drivers. Each line carries 18 fF of wire and the whole array, so the precharge group, its refresh switches and the PA and PB phases that take charge off the same capacitors onto the bottom plates are all the real ones. The array's inputs sit at the matching input level through 100 kOhm a side and its outputs see CTA1's input load. Each case runs at code 0 and again at code 15. frames_1pct counts the frames from the first series phase until the line stays within 1% of full scale of its value at the seventh parallel phase, and line_err_rel_pct compares that value with (OUTP - OUTN)/4, so it includes the charge that the precharge phases take. Five cases span the output range (1.15/0.45 V, 1.0/0.6 V and 0.8 V, both ways round), and six sit at the woken macro's output common mode, 0.81 and 0.87 V, and at 0.95 V, with 175 mV between the outputs (the lines for +-5 mV at the input).

.. list-table:: downconverter testbench, worst of codes 0 and 15 (CI run on 719dcc6, extracted array, other blocks schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - frames_1pct, every case
     - 0.94
     - 0.94
     - 0.94
   * - line short of (OUTP - OUTN)/4, 1.15/0.45 V (%)
     - 5.13
     - 4.85
     - 6.41
   * - the same at 0.81 V common mode (%)
     - 5.79
     - 3.38
     - 6.53
   * - the same at 0.87 V common mode (%)
     - 5.43
     - 2.60
     - 6.51
   * - the same at 0.95 V common mode (%)
     - 4.79
     - 3.67
     - 6.44

With the standard-Vt NMOS the line fell short as the common mode rose at ss_cold, because both devices of each series gate lost their drive near 0.9 V at 1.62 V and -40 C and the string ended the series phase short of OUTP - OUTN: 1.4% at 0.81 V, 3.7% at 0.87 V and 6.2% at 0.95 V (development runs at ss_cold), settled at tt. The settled line was then 4.90, 7.58 and 10.06% short at ss_cold, and the last missed the 10% of row downconv_line (CI run on 80e8354). frames_1pct did not show it, because DR empties the string before every DS and the shortfall repeats at each refresh. With the low-Vt NMOS the line at ss_cold is the most accurate of the three corners. At tt and ff_hot it is up to 2.3 points further short than before (2.54 to 4.79% at 0.95 V at tt, 4.05 to 5.43% at 0.87 V). A low-Vt NMOS conducts more at the same DS level and leaks more when off; which of the two costs the line was not separated. The common part of about 5 to 6% at every level is the charge that the precharge phases take. The first units of 125 fF with C_PC3 of 266 fF took 2.44 frames at code 0 and 2.94 frames at code 15 at tt in the five-case deck of that time. That deck shared one VCM source among its five cases, which raised every line by 0.1 to 0.2 mV.
