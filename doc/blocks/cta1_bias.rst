CTA1, bias and power-down switches
==================================

CTA1
----

CTA1 is a fully differential current-reuse inverter amplifier with cascodes on both sides. Each side has its own NMOS and PMOS input gate, and each gate is driven by its own half of Cin (five 50 fF MIM units) and Cf (one unit). The gain is set by the unit ratio, so it stays at 5 at both cap corners. The sides are crossed, so INP drives the side that makes OUTN and V(OUTP) - V(OUTN) = +5 (V(INP) - V(INN)).

The PMOS inputs set the current (1 uA a side). The NMOS inputs share a tail device whose gate (CMS) is coupled to both outputs by 200 fF of sense capacitors a side, which closes the common-mode loop without loading the outputs.

We reset CTA1 with RST high as follows:

- the input plates go to VCM;
- each gate goes to its own level from a replica in the bias block, through one switch;
- OUTP and OUTN are shorted together;
- for the first 0.7 us (until RSTE, an RC copy of RST, passes half supply) CMS is tied to the outputs and a small current source biased from VCP lifts each output from VSSA;
- for the rest of reset a small amplifier (about 0.3 uA, on only during reset) drives CMS until the output common mode equals VCMR.

After reset every gate and CMS floats on its capacitors, and the junctions of the reset switches discharge them slowly (see the leakage section below). The feedback and sense plates come out on FBP and FBN. The top level must tie FBP to OUTP and FBN to OUTN. The testbench breaks both loops at those pins.

.. list-table:: alcove_cta1 ports
   :header-rows: 1

   * - Port
     - Function
   * - VDDC, VSSA
     - switched CTA1 supply from alcove_pdsw, ground
   * - INP, INN
     - input plates of Cin, driven by the DTLNA stacks
   * - OUTP, OUTN
     - outputs (amplifier drains)
   * - FBP, FBN
     - feedback and sense plates, tied to OUTP and OUTN at the top level
   * - VCM
     - 0.45 V input common mode, the input-plate reset level
   * - RST, RST_B
     - reset and its complement, VDDA level, RST high active
   * - VGP, VGN
     - PMOS and NMOS gate reset levels
   * - VCP
     - PMOS cascode gate, also biases the output lift during reset
   * - VTL
     - tail-density replica level, biases the reset amplifier
   * - VCMR
     - output common-mode reference and NMOS cascode gate

Bias
----

The bias is a subthreshold beta multiplier (K = 8, 690 kOhm of res_high_po) giving about 100 nA at typical. Every other branch is a 50 nA mirror into one diode:

- VGP is a PMOS diode at the CTA1 PMOS input density, sourced from VDDC so that it sees the same header drop;
- VGN is a long NMOS diode whose Vgs sits about 0.15 V above the CTA1 NMOS input, which places the tail node there;
- VCP is a long PMOS diode;
- VTL is an NMOS diode at the CTA1 tail density;
- VCMR is a long NMOS diode on 1.4 MOhm of res_high_po. Its Vgs falls with temperature while the resistor drop rises, so VCMR stays within 0.826 to 0.858 V over the three corners (bias_start table below).

At 50 nA a gate-level line would need about 20 us to charge the two CTA1 gates that it resets. During reset the VGP and VGN branches therefore run at 20 and 10 times the current. The boost is released through an RC (300 kOhm, 0.3 pF) so that it ends after the CTA1 gate switches have opened.

The start-up device pushes current into VNB while VSU is low. VSU is held at VSSA in power-down and by a 100 fF capacitor while the supply ramps with EN_A high. It is charged to VDDB by a mirror copy once the core runs, after which the start-up device has zero Vsg.

.. list-table:: alcove_bias ports
   :header-rows: 1

   * - Port
     - Function
   * - VDDB, VDDC, VSSA
     - switched bias and CTA1 supplies, ground
   * - RST
     - CTA1 reset, selects the boosted gate-level current
   * - VPB, VNB
     - beta-multiplier PMOS and NMOS gate lines
   * - VSU
     - start-up node
   * - VGP, VGN, VCP, VTL, VCMR
     - CTA1 levels (see above)

Power-down switches
-------------------

Two PMOS headers (L = 0.5 um) feed VDDB and VDDC, with their gates on EN_A_B. In power-down every switched supply and bias line, the start-up node and both outputs are pulled to VSSA by NMOS clamps. PMOS lines are clamped to VSSA too, because a PMOS line held at VDDA would forward-bias its drain junctions into the floating n-wells. EN_A is not used by this block.

.. list-table:: alcove_pdsw ports
   :header-rows: 1

   * - Port
     - Function
   * - VDDA, VSSA
     - analog supply, ground
   * - EN_A_B
     - low powers the bias and CTA1
   * - VDDB, VDDC
     - switched bias and CTA1 supplies
   * - VPB, VNB, VSU, VGP, VGN, VCP, VTL, VCMR
     - lines clamped in power-down
   * - OUTP, OUTN
     - CTA1 outputs, pulled low in power-down

Results
-------

The cta1_loop figures are from the cta1_loop runs of ``signoff run signoff/alcove.toml`` in the clean-clone CI run on 80e8354 (2026-12-21, schematic). The CI run on 719dcc6, with KLU in the bench and low-Vt NMOS in the downconverter's series gates, gave every printed figure of the table below but the loop gain to the digit shown; the loop gain at 1 kHz was not compared. The bench takes the sequencer's wake-up edges from benches/wake_edges.inc: EN_A and RST at E1 (1 us), RST low at E21 (12.5 us later). Each input plate sees a DTLNA stack behind its hold switch, whose top plate samples VCM until the middle of E24, as stage A does. The hold closes at E27 and opens at E32, a 0.245 V differential step comes behind the stacks at E37, and the settling is read when the hold closes again at E43, 50 ns before the end of that hold's valid window. The outputs carry the ADC's 1 pF, the top level's 20 fF of wire and the real downconverter, whose string runs its parallel, clear and series phases before the release and stays in series after it. The phase margins are the lowest of eight .ac runs at the state held at the first valid window: string in series or in parallel, input plates driven or floating, each loop. The string in parallel, off the outputs, gives the lower margin at every corner.

.. list-table:: cta1_loop
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - pm_deg
     - 88.4
     - 88.2
     - 88.6
   * - cm_pm_deg
     - 85.3
     - 85.2
     - 85.5
   * - loop gain at 1 kHz
     - 669 to 788
     - 383 to 444
     - 514 to 593
   * - closed-loop gain
     - 4.992
     - 4.985
     - 4.989
   * - output common mode after reset (V)
     - 0.845
     - 0.866
     - 0.835
   * - settling error 3.075 us after the hold closes (%)
     - 0.002
     - 0.002
     - 0.003
   * - id_mn_na, id_mp_na
     - 1042, 1042
     - 769, 769
     - 1315, 1315

The bias_start figures below are from the same CI run for start_us, and from development runs of the first cut for the rest. The bias netlist and the bias_start bench have not changed since.

.. list-table:: bias_start
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - start_us (worse case)
     - 9.8
     - 11.9
     - 7.5
   * - from EN, supply already up (us)
     - 2.7
     - 3.8
     - 2.1
   * - from the start of a 10 us ramp, EN_A high (us)
     - 9.8
     - 11.9
     - 7.5
   * - bias supply current (nA)
     - 513
     - 392
     - 659
   * - VCMR (V)
     - 0.838
     - 0.858
     - 0.826

In the first cut's development runs, with a 2.5 us reset, CTA1 drew 1.86 uA at tt after reset and the bias 0.51 uA, and the power-down current of the three blocks, averaged over 10 us of transient with EN_A_B high, was 0.02 nA at ff_hot. The datasheet gives the present supply currents.

Leakage of the floating nodes
-----------------------------

After reset GNA, GNB, GPA, GPB and CMS keep their charge for the whole reading. Each gate carries the drain junction of its reset switch, and CMS carries two (XSCM and XSDA, W = 1 um). In the fast model at 85 C a W = 0.5 um drain leaks 0.32 pA to the substrate whatever its Vds.

The cta1_leak testbench wakes and resets CTA1 with its bias, power-down switches and loads as cta1_loop does (the sequencer's edges from benches/wake_edges.inc, the real downconverter), with the DTLNA hold closing at E27 and gmin at 1e-15 S. It then holds each floating node and each output at its value after reset and reads the node's leakage from its holding source in an operating point, and the node's capacitance from a 1 kHz sweep with every other node held. The drift is the leakage over that capacitance, extrapolated to 1 s with the node open. The DTLNA stack on each input plate is returned to VCM through 15 MOhm, which stands for its refresh from the pins in every frame (0.67 pF at 100 kHz).

.. list-table:: cta1_leak, schematic, one reset switch a gate (development runs with signoff sim on the sequencer's wake-up, not in CI because no row reads it)
   :header-rows: 1

   * - Node
     - tt: leakage (fA), drift in 1 s (mV)
     - ss_cold
     - ff_hot
     - capacitance at tt, ss_cold, ff_hot (fF)
   * - GNA, GNB
     - -1.4, -3.7
     - -0.67, -1.6
     - -319, -975
     - 369, 418, 327
   * - GPA, GPB
     - -1.5, -2.5
     - -0.50, -0.71
     - -320, -579
     - 606, 711, 552
   * - CMS
     - -3.5, -5.1
     - -1.2, -1.6
     - -1064, -1687
     - 695, 767, 630

A negative leakage discharges the node. At tt and ss_cold the figures sit at the floor that gmin itself sets (1e-15 S across every junction, about 0.5 fA at these levels), so they are upper bounds.

The first cut reset each gate through two switches in series. Their inner node has only junctions, which pull it to about 80 mV, so the outer switch conducted 0.28 pA of subthreshold current besides its junction, and each gate leaked 0.59 pA at ff_hot (1.8 V in 1 s on an NMOS gate). CMS leaked 1.47 pA through the same effect in its late-phase switch. Each gate now has one switch, whose source sits at the gate level, so its channel is off by about 0.6 V of Vgs. The inner node of the late-phase tail switch is held on VTL outside reset by XSCH.

Long readings
~~~~~~~~~~~~~

The drift above is each node alone, with the others held. To see how the operating point moves as a whole we ran a copy of cta1_leak, as it then was (a 22.5 us reset and the 15.6 fF string), without its holding sources for 3 s after reset, with gmin at 1e-15 S and a 10 ms differential step of +-10 mV behind the stacks at 14 instants from 2 ms to 3 s to read the gain (development runs with signoff sim at tt and ff_hot, schematic, no mismatch).

.. list-table:: Whole-block drift after one reset (development runs, schematic)
   :header-rows: 1

   * - Time (s)
     - ff_hot: output common mode (V)
     - ff_hot: input device current (nA)
     - ff_hot: gain
     - tt: output common mode (V)
     - tt: input device current (nA)
   * - 0
     - 0.840
     - 1327
     - 4.986
     - 0.853
     - 1045
   * - 0.1
     - 1.293
     - 1843
     - 4.990
     - 0.853 to 0.856 over 0.1 to 0.3 s
     - 1043 to 1048 over 0.1 to 0.3 s
   * - 0.2
     - 1.888
     - 1851
     - 1.36
     - 
     - 
   * - 0.3
     - 1.972
     - 423
     - 0.10
     - 
     - 
   * - 1
     - 1.980
     - about 0
     - 0
     - 0.865
     - 1067
   * - 3
     - 1.980
     - about 0
     - 0
     - 0.891
     - 1120

At ff_hot the output common mode left 50 mV of its value after 13 ms and the gain fell by 2% between 0.15 and 0.2 s. Both outputs rise, and the sense capacitors carry that onto CMS, which rises instead of falling and raises the tail current. The NMOS gates, the smaller node, fall about twice as fast as the PMOS gates, so the input devices' current grew 39% in 0.1 s, and the tail node fell from 77 mV until the tail device left saturation. The differential output did not move, because the two sides were identical. At tt the output common mode rose 13 mV/s and the gain stayed between 4.987 and 4.998 over the 3 s.

Two cheap DC paths were tried in the same runs, as sketches in a copy of CTA1:

- The reset amplifier kept on at a tenth of its current and tied to CMS through a subthreshold device held the output common mode, but the gates then drifted at their full rate, and the gain was lost at the same time. Its sense pair also saw the differential swing, which moved the output common mode by 290 mV at ff_hot on the cta1_loop step.
- That path with a zero-biased junction from each PMOS gate to VGP held the PMOS gates, but the NMOS gates took all the drift, and the gain was lost between 0.2 and 0.25 s at ff_hot.

A scheme must therefore hold the NMOS gates and the tail node as well as the output common mode.

Noise
~~~~~

The leakage carries shot noise, 2qI, which the floating gate integrates. Referred to the macro's input, with two gates a side on Cin = 0.5 pF and the DTLNA gain of 7, the two sides give::

    v^2 = 4 q (I_N + I_P) (1/f_low - 1/f_high) / (49 (2 pi Cin)^2)

over 1 Hz to 1 kHz, so the low band edge dominates. With the leakage above this is 2.0 uV at tt (an upper bound), 1.4 uV at ss_cold and 29 uV at ff_hot (40 uV with the series pair). The model, which takes each node's transfer to the output from .ac runs, gives 36.5 uV at ff_hot and a dynamic range of 51.7 dB there (CI run on 80e8354, datasheet noise budget).

Candidates
~~~~~~~~~~

We worked five schemes through with the ff_hot leakage above. Noise is referred to the macro's input over 1 Hz to 1 kHz and R_in is the resistance that the scheme adds in parallel with the input.

.. list-table::
   :header-rows: 1

   * - Scheme
     - Operating point over a long reading
     - Noise, tt and ff_hot (uV)
     - R_in added
   * - Gates float, one switch a gate (as built)
     - lost at ff_hot (gates move 0.6 to 1 V/s)
     - 2.0, 29
     - none
   * - Switched-capacitor DC path a gate: C_fr from the output against VCMR, C_ir from the input plate against VCM, C_ir = 5 C_fr
     - kept
     - 20, 23
     - 4.5 GOhm
   * - Reset in every half-frame gap: input plates on VCM, gates on their levels, outputs shorted
     - kept
     - 2.6, 2.8
     - 2.9 MOhm
   * - Reset switches in an isolated well held at the gate level
     - lost, more slowly
     - 2.0, 29
     - none
   * - Full reset every 10 ms with READY low
     - kept, with gaps in the reading
     - about 26, about 28
     - none

Notes on the numbers:

- The switched-capacitor path gives a gain of 5 at DC as well as in band and turns the leakage into an output offset of I / (C_fr f_r). Holding that to 50 mV at ff_hot needs C_fr f_r of at least 6.4 pS (6.4 fF at 1 kHz), which puts the corner of the DC loop at 20 Hz. Each refresh leaves the kT/C of the small capacitor on the gate, but the gate sums about Cf/C_fr refreshes before the loop removes them, so in the end it carries the kT/C of its own node, about 1.2 kT/Cin a side, below the 20 Hz corner. A corner far enough below 1 Hz to move that out of the band lets the leakage put I / (2 pi Cf f_c) on the output, about 100 V at 0.01 Hz.
- The half-frame reset leaves kT times the gate node's capacitance on each gate, white up to the 100 kHz Nyquist frequency, so 1% of it falls in the band. It answers the noise and the drift, but each hold then recharges Cin from VCM to the plate level through the stack, 8.75 fC a side at +5 mV, and that alone sets R_in near 2.9 MOhm (4.7 MOhm in the development runs below, where the plate reaches only about half of its level).
- A zero-biased junction still has 4qI_s of noise, so the isolated well does not change the noise. Its well also cannot follow the gate, which ends about 60 mV from its reset level after release at ff_hot, so the junction keeps most of its current.

None of these holds the operating point, the dynamic range and R_in together at ff_hot. Only a reset in every half-frame takes both the leakage's shot noise and the reset noise out of the band, and it fails on R_in alone. With R_in at 28.9 MOhm at ff_hot when this was worked out (first cut, code 0, schematic), at least 95.5% of the charge that each hold draws for Cin must come from somewhere other than the input for R_in to stay at 20 MOhm or more.

Proposed scheme (not built)
~~~~~~~~~~~~~~~~~~~~~~~~~~~

We propose the half-frame reset together with a cancelling capacitor on each input plate, and bring it to a design review before it is built. It answers review cases S1 and D1. Until then the gates float, with one switch a gate, and we add no DC path, because the switched-capacitor path would cost about 20 uV at every corner to fix a drift that is large only at high temperature.

- A new sequencer output, the frame reset, is high in cycles 0 and 8, the middle cycles of the gaps between holds (2 to 6 and 10 to 14). In it each gate goes to its level, OUTP and OUTN are shorted and the reset amplifier drives CMS, with the switches that the wake-up reset uses. The wake-up reset is unchanged.
- A second output puts the input plates on VCM whenever neither stage holds (cycles 7 to 9 and 15 to 1). It meets the hold switches with the drivers' break-before-make of a few ns instead of an idle cycle, because with Cc in place (below) the plates must never float. This is an exception to the frame rule that an idle cycle separates two phases on one node.
- Each hold then draws Cin (V_X - VCM) for the input plate, which equals Cf times the output's change. A capacitor Cc = (Cin + C_X) / 4 from the opposite output to each input plate returns it, where C_X is the plate's parasitic (about 15 fF: hold-switch and reset-switch junctions and wiring). For a differential signal the opposite output moves +5 times the plate's own step, so Cc delivers 4 Cc times that step. This is the input-capacitance cancellation that the specification names as later work, brought forward. Cc is about 2.7 units of 47 fF a side by this count.
- The reset leaves kT times each gate node's capacitance (0.37 pF NMOS, 0.61 pF PMOS at tt), white up to the 100 kHz Nyquist frequency, which gives 2.6 uV at tt and 2.8 uV at ff_hot in band at the input. With the array's 1.6 uV and CTA1's 2.8 uV, estimates of that time with no recorded run, the total is 4.1 to 4.3 uV, so the dynamic range is 70.4 to 70.7 dB. The model's budget has since put CTA1 at 2.54 uV at tt and 4.90 uV at ff_hot (CI run on 80e8354, 5.53 uV before its CTA1 run followed the sequencer's wake-up), and 4.90 uV alone exceeds the 4.5 uV that 70 dB allows. The leakage's shot noise is reset every 5 us and drops out.
- Cc also returns CTA1's output noise to the input plates, while the frame reset samples CTA1's own flicker noise every 5 us and should take most of it out of the band. Neither is worked out yet, and the margin above is about 0.4 dB.
- While a stack drives a plate, the plate's effective capacitance is the stack's 0.67 pF. A floating plate would have only the cancellation error left, a few fF, so the charge of about 10 fC that a hold switch leaves as it opens (review case S2) throws the plate until its VCM switch closes a few ns later. The output shows that as a spike in the gap.
- Development runs checked the charge balance on a copy of CTA1 with the frame reset and the plate switches added. Each stack was modelled as 0.67 pF refreshed from its ideal level in the gaps, with +-17.5 mV a side behind it (the plate step for +-5 mV at the input). Without Cc each hold drew 10.7, 11.6 and 9.9 fC for the 35 mV difference at tt, ss_cold and ff_hot, and the plate reached only about half of the stack's level. With Cc of 2.68 units a side the residue was 0.05%, 8.9% (too little Cc) and 3.1% (too much). If the pins supply exactly the plate's charge, that gives R_in above 1 GOhm, 36.6 MOhm and 24.6 MOhm in parallel with the macro's figures of that time at the three corners. If the series stack draws more from the pins when it samples again, the margin at ff_hot shrinks by that factor, which is not known yet.
- The output now starts from its reset level in every half-frame, and the plate follows the output through Cc, so the two settle together. In the same runs the time constant was about 1.1 us at tt against 0.5 us without Cc, and at the end of the hold the gain from the stack to the output was 4.71 at tt and 4.22 at ss_cold instead of 5. The downconverter samples earlier still (cycles 3 and 4), when the output was at about 80% of its settled value at tt. CTA1 therefore needs two to three times its bandwidth, or the downconverter's phases must move later in the hold. At three times the current CTA1 would add about 7 uW, which the 12 uW power row cannot take, so the frame timing is the first knob. The output common mode held at 0.885 to 0.889 V over 16 half-frames at every corner.
- Power: the frame-reset line (about 70 fF at 1.8 V and 200 kHz) and the reset amplifier at 12.5% duty add about 0.12 uW.
- The output returns to its reset level in cycles 0 and 8, so the output's valid window of review case S2 must be defined first, and every figure read in it.
- Checks: a one-cycle reset that settles at ss_cold, cta1_leak at ff_hot started from the drift of one half-frame, cta1_loop with Cc in place, and chain, rin and wake at every corner.

Open issues
-----------

- At ff_hot the PMOS gates drift about 58 mV in 0.1 s with the node open, which changes the input devices' current severalfold within a short reading, and their leakage's shot noise is about 29 uV at the macro's input there (see the leakage section). No scheme is chosen yet.
- A reset of 2.5 us alone did not settle at ss_cold, because the PMOS inputs carry about 0.65 uA during reset, so lifting the outputs from VSSA and slewing CMS with the 0.3 uA amplifier takes longer. The sequencer holds RST from E1 to E21 (12.5 us), through the bias start-up. Runs of cta1_loop with a 13.75 us reset showed that to be enough (failure notes, Wake of 80.3 us), and cta1_loop now runs on the sequencer's own edges.
- The reset common-mode loop rings at tt during reset, though it has settled by release.
- The bias draws 0.51 uA at tt, slightly above its 0.5 uA budget.
- The gate levels come from replicas, so device mismatch appears as a differential output offset after reset. In ten mismatch samples of cta1_loop at tt (make crossings of 2026-12-21, schematic, 22.5 us reset) the differential output after reset ranged from -3.5 to +15.0 mV.
- CTA1's transfer is fitted over 1.2 times full scale in the model's CTA1 run, and the whole macro's THD at full scale is the row thd_transistors. CTA1's output range beyond full scale has not been simulated.

Device facts
------------

- nfet_01v8 with W = 0.42 um and L = 20 um has no operating point at zero bias at ss_cold in ngspice. Long NMOS diodes here use W = 0.5 um.
- An NMOS switch at 0.8 V with its gate at VDDA measures 67 kOhm (W/L = 4) at ss_cold, so the reset switches at the outputs have no dead band there.
