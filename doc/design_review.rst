Design review
=============

The plan was reviewed before any circuit was drawn, in three independent passes given only the requirements and the plan. Each pass worked concrete cases through it (headroom and start-up at the worst corner, the sequences of the logic, the budgets and the CPU time of the longest run) and kept only the faults it could show. The plan was then fixed, and this table keeps the result together with the run that covers each finding in the project. A second reading of the plan added the case D1.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - At tt and +-5 mV with C_BP = 40 fF, a bottom plate preset to its hold voltage returns its charge to the opposite pin when sampling resumes, so exact precharge leaves R_in at 1/(12 C_BP f_s) = 21 MOhm and the null of input current lies near 1.3 times the exact charge.
     - high
     - R_in is budgeted by a per-pin charge balance. The bank holds the null at both MIM corners: C_PC3 is a large fixed capacitor whose charge hardly moves with the MIM corner, and the binary bank sits on C_PC2 (see the array notes). The trim search picks the last code whose input conductance at typical is at least a guard, now 16 nS, the null's largest movement toward over-compensation on the extracted array (13.3 nS with ff devices and passives high) plus the 2.7 nS of the mismatch samples. Since the second review the bottom plates go to VCM before sampling and C_PC3 is one 120 fF unit (see S7).
     - trim search at tt (``make trim``, doc/trim_search.csv: the sign changes between codes 6 and 7, inside the bank); rin at tt, ss_cold and ff_hot with the committed code; rin_mismatch (5 samples at tt); the model's pytest cases (exact precharge of every bottom plate with C_BP = 40 fF gives 20.8 MOhm in the charge network and in closed form, and no parasitics gives no input current)
   * - R2
     - +5 mV through 100 kOhm a side at tt: with Cin = 1 pF each hand-over moved CTA1's input 40% of the way and 1% was reached 124 us after EN (151 to 171 us after a reading at -20 mV).
     - high
     - Cin = 0.5 pF and Cf = 100 fF, both stages sample through the bias wait, CTA1 reset for 4 cycles after it, sampling 6 cycles and holds 5.
     - wake at every corner with 100 kOhm a side, with its second case after a reading at -20 mV
   * - R3
     - A 0.25 ms rin run left 2 to 7 fC a frame of settling in its windows against 1 to 5 fC of signal, so 90 MOhm read as 12 to 22 MOhm.
     - high
     - Each polarity settles before a 2-frame window (13 frames after the step in the 300 us run, 16 in the 390 us run before it) and the bench fails when the last two frame charges of a window differ by more than 0.1 fC.
     - rin_check at ss_cold (the only corner it runs at): the rin windows, time step and tolerances on a known 50 MOhm across the input (row 45 to 55 MOhm); rin raises on an unsettled window; pytest cases of a known current plus a decaying transient. The check with the window moved by 3 frames has not been run.
   * - R4
     - M = 4 gave precharge lines of +-175 mV, and with the typical code at cap high R_in turned negative.
     - high
     - M = 8, lines +-87.5 mV; MIM spread of +12% and -11.5% (more for small units) carried in the sizing of the precharge capacitors. The units were 125 fF at first and are 500 fF since the second review (S4).
     - rin at ss_cold (cap high) and ff_hot (cap low) with the committed code
   * - R5
     - A trim search of full rin transients in one process, and a circuit fault rerunning the chain, took the CPU budget from 7 ms to 13.5 ms of chain time.
     - medium
     - Trim is a make target with one run a code in parallel and a committed result; every run is counted.
     - CPU time of each bench at tt and the CI wall time, both in README (the chain runs at about 147 us of simulated time a CPU minute)
   * - R6
     - pfet_01v8 |Vth| of 1.15 V and nfet_01v8 Vth of 0.65 V at ss_cold do not fit on one gate node at 1.62 V, so a shared gate reset to 0.8 V leaves the PMOS far below threshold.
     - high
     - Split-gate current-reuse inverter with each gate driven through its own half of Cin and Cf and reset to its own replica level; one diode a branch in the bias.
     - cta1_loop at ss_cold, which prints each input device's current against its 1 uA share (769 nA each at ss_cold with the sequencer's 12.5 us reset, E1 to E21); chain and rin at ss_cold
   * - R7
     - At ss_cold a transmission gate at 1.0 V has both devices 0.2 V below threshold, so the downconverter lags by tens of frames for inputs of 7.5 to 17 mV.
     - medium
     - The dead band is real but narrow in resistance, not in conduction: a transmission gate of W/L 1/0.15 and 2/0.15 still has about 0.9 MOhm at its worst point (0.85 V, ss_cold), which settles the string within the two cycles of the series phase. The gates are now half that size, to cut the charge they leave on the string (see S7), and still settle there. A bootstrapped cut worked too but overstressed devices and cost four times the simulation time.
     - downconv_* at every corner with OUTP and OUTN over 0.45 to 1.15 V, including 1.0 V (downconv_1v0_p and _n); rows downconv_settle_*, frames_1pct at most 2
   * - D1
     - CTA1's gates are reset once and then float. At ff_hot a leakage of 0.1 pA on a 0.6 pF gate node moves it 170 mV in 1 s, so a reading of 1 s or longer loses bias, gain and the IRB loop's DC reference, while the longest transistor run is 1.1 ms.
     - high
     - Still open. A refresh of the gate levels during a reading, with READY low until the output resettles, is not built yet.
     - listed in signoff/pending

Review of the first landing
---------------------------

The whole macro as first-cut transistors was read again for faults between the blocks, with a few short runs of its own (a reset switch's leakage, the phases against the output, a full-scale tone, R_in at three crossings). No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - At ff_hot a reset switch's drain junction leaks about 0.3 pA, which moves a floating CTA1 gate by hundreds of mV in 1 s, and its shot noise on the gate is in band.
     - high
     - Still open. The first cut's two-switch gate reset doubled the leakage through its collapsed inner node, so each gate now has one switch (0.32 pA at ff_hot, -0.98 V in 1 s on an NMOS gate, against 0.59 pA before). Five schemes were worked through with the measured leakage (CTA1 notes, section on leakage), and none holds bias, dynamic range and R_in together at ff_hot. A sixth, a half-frame reset with an input-plate cancelling capacitor, was reviewed before it was built and fails three rows (cases C1 to C6 below), so it is not built.
     - cta1_leak with gmin 1e-15 (leakage, capacitance and 1 s drift of every floating node), run with signoff sim at tt, ss_cold and ff_hot; it has no row, so signoff run does not run it; development runs of the whole block over 3 s at tt and ff_hot (CTA1 notes, Long readings: gain lost after about 0.15 s at ff_hot); signoff/pending row cta1_gate_drift. The model's noise budget carries the leakage's shot noise at every corner (row dr, 51.6 dB at ff_hot, signoff/pending)
   * - S2
     - The output steps by about 3% when a hold opens, with the sign of the signal, so gain, THD and wake depended on when they were read.
     - high
     - Explained, not removed. The step is the charge that the hold switches release onto CTA1's input plates as they open, plus the charge of the other stage's sampling switches, which open on the same edge. Ending each hold a cycle earlier cut the step from 2.8 to 3.1% to 2.0% at tt, but lowered R_in from 10.7 to 9.6 MOhm, so the timing was kept. The rail that cta1_loop showed with a hold closed after the reset release, once taken for the same effect, came from the testbench's undefined stack top (Design failures, Bias and CTA1). The output's valid window is the last cycle of each hold (README, Timing), and chain, rin, wake and thd read every figure 50 ns before its end.
     - row valid_ripple (rin.ripple_pct, at most 0.25%, at every corner and in the mismatch samples); the two development runs of rin at tt named here
   * - S3
     - A supply ramp or a dip with EN high leaves CTA1 unreset and READY high over railed outputs.
     - high
     - EN is specified low until VDDA, VDDD and CLK are valid, and a dip with EN high needs EN low for two cycles afterwards (README, Timing). No power-on reset is built.
     - wake's first case ramps both supplies over 100 us with EN low and CLK running; rows wake and wake_ready
   * - S4
     - The downconv testbench loaded each line with a third of its real capacitance.
     - medium
     - Each case of the testbench now carries a whole array (the signoff configuration supplies only listed cells, so the precharge group cannot stand alone) with every phase running, 18 fF of wire on each line and CTA1's input load, at codes 0 and 15. The 125 fF units then missed the row (2.44 and 2.94 frames at tt), so the downconverter units are 500 fF, which also steadied the line at 1.62 V.
     - downconv_* at every corner, rows downconv_settle_* (0.94 frames at tt, ss_cold and ff_hot in the CI run on 719dcc6)
   * - S5
     - Wake at ss_cold equalled the limit at 10 us resolution, and nothing checked READY against the output.
     - medium
     - Wake is read at every valid window (5 us resolution), each case against its own settled value. The wake-up is one frame shorter (the CTA1 reset ends at E21 instead of E37), which the cta1_loop development runs with a 13.75 us reset showed to be enough at tt and ss_cold. That left 80.3 us at ss_cold, set by the 100 kOhm source's settling of each stage, so sampling now lasts seven cycles instead of six (Design failures), and the wake-up takes 65.3, 70.3 and 60.3 us. READY follows the output.
     - rows wake, wake_margin (at most 80 us) and wake_ready (error at the first valid window after READY, at most 1%), at every corner and at the crossings
   * - S6
     - THD at 40 mVpp was 3.5 dB from the limit at tt, read at the end of each hold.
     - medium
     - The compressing element was the IRB loop, whose line gain moved by 2 to 3% with amplitude: at ss_cold THD was -54.8 dBc, -60.2 dBc with a 1.8 V supply and -64.0 dBc with the downconverter's parallel phase held off. The bottom plates on VCM before sampling (less precharge) and 500 fF downconverter units bring it to -65.4, -66.6 and -65.2 dBc at tt, ss_cold and ff_hot. With the downconverter's series gates halved (S7) it is -68.0, -68.5 and -63.6 dBc (CI run on 1f13f61).
     - thd at every corner, row thd_transistors (at most -56 dBc); Design failures, Whole macro
   * - S7
     - The R_in null moves 3 to 5 codes between corners.
     - medium
     - Partly repaired. On the schematic the split corners showed that the precharge line's accuracy at 1.62 V moved the null most (-15.1 nS of -24.2 nS to ss_cold). The bottom plates now go to VCM before sampling, the downconverter units are 500 fF, and the trim guard is a conductance. On the extracted array with C_PC3 of 120 fF and code 0, R_in was 35.9, 122.6 and 24.2 MOhm at tt, ss_cold and ff_hot (a spread of 33 nS). Seven-cycle sampling, made for the wake-up (S5), cut the spread to 26 nS: with code 1 R_in is 38.1, 139.5 and 30.0 MOhm, so the 40 MOhm target at tt and ff_hot and the 100 MOhm stretch are still missed (signoff/pending row rin_spread). A split on the extracted array puts the spread in two terms: the MIM corner, about 12 nS each way, and the DS level at VDDA = 1.62 V, 13 nS, through the channel charge of the downconverter's series gates (array notes, On the extracted array). Those gates are now half as wide, the null moves 8 nS from ss_cold to ff_hot, and with code 2 R_in is 54.3, 58.3 and 37.9 MOhm (CI run on 1f13f61), so the 40 MOhm target is missed at ff_hot by 2.1 MOhm and the stretch at tt. The crossings were not rerun on this design.
     - rin at every corner and at the crossings (make crossings, Crossing and mismatch runs), the trim search on the extracted array (doc/trim_search.csv), the split corners in the array notes, on the schematic and on the extracted array
   * - S8
     - The review table said rin_check runs at every corner, the chain deck gave 1 mV a side for a 0.5 mV amplitude, README did not say that wake was read from frame averages, and CTA1's notes said two series switches keep the leakage low.
     - low
     - Each is corrected: rin_check runs at ss_cold alone, the deck says 0.5 mV, wake is read at the valid windows and README says so, and CTA1 now has one switch a gate for the reason given in its notes.
     - this table, the chain deck, README and the CTA1 notes

Review of the half-frame reset proposal
---------------------------------------

The scheme in the CTA1 notes (a gate reset in cycles 0 and 8, input plates on VCM outside the holds, and a cancelling capacitor Cc from each output to the opposite input plate) was reviewed before it was built by a reader given only the specification and the changed plan, who worked each case by arithmetic and an ideal charge model. It is not built.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - Each half-circuit is a 7:1 capacitive transformer, so the pins supply 7 times the plate's charge: with the plate residues of the development runs R_in is 6.6 MOhm at ss_cold and 12.9 MOhm at ff_hot.
     - high
     - The residue would have to stay at 1.1% or less at every corner, against 8.9% and 3.1% measured. Not built.
     - no run; the arithmetic is in the reviewer's case
   * - C2
     - With Cc in place noise injected at CTA1 returns through Cc to the plate, so the gate reset's charge refers to the input 1.97 times larger, CTA1's noise 1.65 times, and the plate switch adds its own kT/C: DR 65.8 dB at tt and 65.0 dB at ff_hot.
     - high
     - A larger Cs or Cin, or a true autozero, would be needed. Not built.
     - no run
   * - C3
     - At ss_cold the stack-to-output gain reaches 4.22 only at the last instant of the hold (29.16 dB for the chain), and the output is within 1% of its end value for about 100 ns.
     - high
     - CTA1 would need 2 to 2.5 times its bandwidth. Not built.
     - no run
   * - C4
     - The downconverter samples an output 67 to 82% settled, which moves the precharge by 14 to 18% between corners.
     - medium
     - Not built.
     - no run
   * - C5
     - Cc of 2.74 units cannot be drawn from whole units, moves apart from Cin at the cap corners, and a floating plate has a loop gain of 1 or more.
     - medium
     - One unit cell for Cin, Cf and Cc with a trim, plates on VCM in every state. Not built.
     - no run
   * - C6
     - The feedback factor falls to 0.61 times, so HD3 rises about 4 dB, and an unsettled reading turns amplitude-dependent settling into HD3.
     - medium
     - Not built.
     - no run

Review of the drawn array, the model and the flow
-------------------------------------------------

The landed design with the drawn array, the model, the sequencer's testbench and its flow was read again as netlists, testbenches and documents, its clean-clone CI was rerun, and one more reader looked for faults between the blocks. Short runs checked the trim code at six crossings and CTA1's drift with unequal leakage on its two sides. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T1
     - Nothing states how long a reading may last. At ff_hot the output common mode leaves the port table's range about 27 ms into a reading, and 32 fA of extra leakage on each of one side's gates (10% of a gate's) moves the differential output by 1% of the full-scale output in about 9.5 ms.
     - high
     - Open. The reading length is to be defined and measured at every corner with mismatch and unequal leakage, and the output common mode held for a reading of any length. Until then the datasheet gives the drift runs that exist (CTA1 notes, Long readings).
     - signoff/pending rows reading_length and cta1_gate_drift
   * - T2
     - With code 2, ff devices, passives high, 1.62 V and -40 C, R_in is about +1 GOhm (1 nS), within the mismatch spread of a sign change. The crossings had no case that joins low supply with passives high.
     - high
     - Open. The crossings that join low supply with passives high, and ss devices with passives low at -40 C, are to be added, and the guard taken from the worst of them plus the mismatch spread. Since then the downconverter's series NMOS became low-Vt (T4), and development runs of rin at code 2 gave 9.7 nS (103 MOhm) at this crossing, 9.0 nS at the same with 85 C and 27.3 nS with ss devices, 1.62 V, passives low and -40 C; the guard is now 21 nS, from ss_cold's 17.9 nS toward over-compensation plus 2.7 nS of mismatch, and the search still commits code 2.
     - signoff/pending rows trim_crossings and crossings_rerun
   * - T3
     - CTA1's block testbenches and the model's CTA1 run held RST for 22.5 us, two of them closed the hold before the release, and two loaded the outputs with 15.6 fF for the downconverter, where the sequencer holds RST from E1 to E21 (12.5 us), closes the first hold at E27 and the 500 fF units present about 62.5 fF.
     - medium
     - cta1_loop, cta1_leak and the model's CTA1 run take their edges from one include (benches/wake_edges.inc) and load CTA1 with the ADC's 1 pF, the top level's wire loads and the real downconverter, whose string runs its parallel, clear and series phases as at wake-up. The stack samples VCM until the middle of E24, as stage A does. cta1_loop reads the lower margin of the string in series and in parallel. Every row that was met still is, and the figures moved little: phase margins 88.4, 88.2 and 88.6 deg, common-mode margins 85.3, 85.2 and 85.5 deg, input devices at 1042, 769 and 1315 nA, and the model's dynamic range 71.8, 73.6 and 51.7 dB at tt, ss_cold and ff_hot (CI run on 80e8354; cta1_loop on the schematic).
     - tests/test_wake_edges.py (the decks' edges against the RTL run in Icarus); cta1_loop and the model at every corner; cta1_leak with signoff sim at every corner
   * - T4
     - The downconv testbench centred the string at 0.80 V, while the woken macro's output common mode is 0.83 to 0.87 V, where the series gates are weakest at ss_cold.
     - medium
     - The testbench runs one output case a deck, each with its own drivers, downconverter, array and VCM source (the old deck's five cases shared one VCM source behind 1 kOhm, which raised every line by 0.1 to 0.2 mV). Six cases run at 0.81, 0.87 and 0.95 V common mode with +-87.5 mV on each output, at every corner, and a row holds their settled line within 10% of (OUTP - OUTN)/4. At 0.95 V and ss_cold both devices of every series gate were below threshold, the string ended DS 6.2% short and the line missed by 0.06% (CI run on 80e8354). The series NMOS are now low-Vt at the same size, and the line is at most 3.67% short at ss_cold and 6.53% at any corner (CI run on 719dcc6).
     - downconv_* at every corner, rows downconv_settle_* (at most 2 frames) and downconv_line_* (at most 10%)
   * - T5
     - CI took 46.6 minutes and 258 CPU minutes on 8 cores, beyond what a 2-core machine ends in 120 minutes.
     - high
     - KLU in every whole-macro testbench, the rin testbench stepped at 150 us and ended at 300 us, the wake testbench ended at 460 us, and the downconv testbench split into eleven one-case decks with a 100 ns maximum step. Clean clones of the commit before and of 719dcc6 ran .ci/run side by side, four cores each: 113.4 against 61.1 CPU minutes, a cut of 46%. The clean-clone run on 719dcc6 took 844 s and 71.5 CPU minutes on 8 cores, and one pinned to two cores 2044 s (README, Simulation cost, with what was tried and left out because it moved a figure).
     - README, Simulation cost
   * - T6
     - CTA1's in-band and folded noise is 2.54 uV at tt and 5.53 uV at ff_hot, so the dynamic range there would miss 70 dB even without the gates' leakage.
     - medium
     - Open. With the real wake-up and loads the model reads 4.90 uV at ff_hot (CI runs on 80e8354 and 719dcc6; the drop is below 10 Hz), still above the 4.5 uV that 70 dB allows for the whole budget. Band-limiting CTA1 to what the hold needs, or holding its current over temperature, is not built.
     - model at every corner (noise_cta1_uvrms); signoff/pending row cta1_noise_ff_hot
   * - T7
     - Stale figures: code 1 named as committed, a 25 nS guard, a 22.5 us reset, C_PC3 of 40 fF, 2 nS of mismatch, and an output common mode of 0.84 to 0.95 V that the macro does not have at every corner.
     - low
     - README, the datasheet, the failure notes and the block notes give the committed code, guard and null, the sequencer's reset, C_PC3 and the mismatch spread of the committed design, each figure with the run that made it. The rin testbench reads the output common mode at every valid window, and the port table gives its range over the corners.
     - README, the datasheet and the notes, against the CI run named in each
   * - T8
     - The model used numpy alone, with hand-written trapezoids, normal equations, a union-find and an FFT of its own.
     - low
     - The model and its measurement code use scipy: connected_components for the switch groups, scipy.linalg for the charge solves and the least-squares fits, scipy.integrate for the noise integrals and frame charges, scipy.fft for the spectra. The figures are unchanged to 1e-10.
     - tests/test_model.py and tests/test_measure.py; the model at every corner
   * - T9
     - The documents named neither VCM's source resistance, which moves the R_in null, nor an overload's lasting output error.
     - medium
     - VCM from at most 1 kOhm; EN low after an overload.
     - README and the datasheet; no run
