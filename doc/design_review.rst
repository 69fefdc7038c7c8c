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
     - R_in is budgeted by a per-pin charge balance. The bank holds the null at both MIM corners: C_PC3 is a large fixed capacitor whose charge hardly moves with the MIM corner, and the binary bank sits on C_PC2 (see the array notes). The trim search picks the last code before the current changes sign, less a guard. The charge model asked for four codes; with four, R_in at ss_cold came out at -131 MOhm, so the guard is five codes.
     - trim search at tt (``make trim``, doc/trim_search.csv: the sign changes between codes 5 and 6, inside the bank); rin at tt, ss_cold and ff_hot with the committed code; rin_mismatch (5 samples at tt)
   * - R2
     - +5 mV through 100 kOhm a side at tt: with Cin = 1 pF each hand-over moved CTA1's input 40% of the way and 1% was reached 124 us after EN (151 to 171 us after a reading at -20 mV).
     - high
     - Cin = 0.5 pF and Cf = 100 fF, both stages sample through the bias wait, CTA1 reset for 4 cycles after it, sampling 6 cycles and holds 5.
     - wake at every corner with 100 kOhm a side, with its second case after a reading at -20 mV (80 us at tt)
   * - R3
     - A 0.25 ms rin run left 2 to 7 fC a frame of settling in its windows against 1 to 5 fC of signal, so 90 MOhm read as 12 to 22 MOhm.
     - high
     - Each polarity settles before a 2-frame window (16 frames after the step) and the bench fails when the last two frame charges of a window differ by more than 0.1 fC.
     - rin_check at every corner: the rin windows, time step and tolerances on a known 50 MOhm across the input (goal 45 to 55 MOhm); rin raises on an unsettled window; pytest cases of a known current plus a decaying transient. The check with the window moved by 3 frames has not been run.
   * - R4
     - M = 4 gave precharge lines of +-175 mV, and with the typical code at cap high R_in turned negative.
     - high
     - M = 8 with 125 fF units, lines +-87.5 mV; MIM spread of +12% and -11.5% (more for small units) carried in the sizing of the precharge capacitors.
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
     - cta1_loop at ss_cold, which prints each input device's current against its 1 uA share (775 nA each, from the sequencer's 22.5 us reset); chain and rin at ss_cold
   * - R7
     - At ss_cold a transmission gate at 1.0 V has both devices 0.2 V below threshold, so the downconverter lags by tens of frames for inputs of 7.5 to 17 mV.
     - medium
     - The dead band is real but narrow in resistance, not in conduction: a transmission gate of W/L 1/0.15 and 2/0.15 still has about 0.9 MOhm at its worst point (0.85 V, ss_cold), which settles the string within the two cycles of the series phase. A bootstrapped cut worked too but overstressed devices and cost four times the simulation time.
     - downconv at every corner with OUTP and OUTN over 0.45 to 1.15 V, including 1.0 V (err_1v0_pct); goal frames_1pct at most 2
   * - D1
     - CTA1's gates are reset once and then float. At ff_hot a leakage of 0.1 pA on a 0.6 pF gate node moves it 170 mV in 1 s, so a reading of 1 s or longer loses bias, gain and the IRB loop's DC reference, while the longest transistor run is 1.1 ms.
     - high
     - Still open. A refresh of the gate levels during a reading, with READY low until the output resettles, is not built yet.
     - listed in signoff/pending
