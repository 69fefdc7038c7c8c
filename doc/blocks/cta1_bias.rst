CTA1, bias and power-down switches
==================================

CTA1
----

CTA1 is a fully differential current-reuse inverter amplifier with cascodes on both sides. Each side has its own NMOS and PMOS input gate, and each gate is driven by its own half of Cin (five 50 fF MIM units) and Cf (one unit). The gain is set by the unit ratio, so it stays at 5 at both cap corners. The sides are crossed, so INP drives the side that makes OUTN and V(OUTP) - V(OUTN) = +5 (V(INP) - V(INN)).

The PMOS inputs set the current (1 uA a side). The NMOS inputs share a tail device whose gate (CMS) is coupled to both outputs by 200 fF of sense capacitors a side, which closes the common-mode loop without loading the outputs.

We reset CTA1 with RST high as follows:

- the input plates go to VCM;
- each gate goes to its own level from a replica in the bias block, through two series switches;
- OUTP and OUTN are shorted together;
- for the first 0.7 us (until RSTE, an RC copy of RST, passes half supply) CMS is tied to the outputs and a small current source biased from VCP lifts each output from VSSA;
- for the rest of reset a small amplifier (about 0.3 uA, on only during reset) drives CMS until the output common mode equals VCMR.

After reset every gate and CMS floats on its capacitors. The reset switches then see almost no Vds, which keeps their leakage low. The feedback and sense plates come out on FBP and FBN. The top level must tie FBP to OUTP and FBN to OUTN. The testbench breaks both loops at those pins.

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
- VCMR is a long NMOS diode on 1.4 MOhm of res_high_po. Its Vgs falls with temperature while the resistor drop rises, so VCMR stays within 0.83 to 0.86 V over the three corners.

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

The cta1_loop figures are from the cta1_loop runs of ``signoff run signoff/alcove.toml`` in the clean-clone CI run of 2026-12-20 (schematic). The bench wakes the blocks at 1 us and holds RST from EN for 22.5 us, as the sequencer does; the DTLNA hold closes at 22 us, still inside reset, and a 0.245 V differential step behind the DTLNA stacks comes at 30 us. Phase margins are the lower of the runs with the input plates driven and floating, taken at the state held at 29.9 us.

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
     - 85.4
     - 85.3
     - 85.6
   * - loop gain at 1 kHz
     - 685 to 803
     - 380 to 440
     - 545 to 624
   * - closed-loop gain
     - 4.992
     - 4.985
     - 4.989
   * - output common mode after reset (V)
     - 0.853
     - 0.875
     - 0.842
   * - settling error 3.1 us after the step (%)
     - 0.002
     - 0.002
     - 0.002
   * - id_mn_na, id_mp_na
     - 1061, 1061
     - 775, 775
     - 1344, 1344

The bias_start figures below are from the same CI run for start_us, and from development runs for the rest.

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

At tt the CTA1 draws 1.86 uA after reset and the bias 0.51 uA. The power-down current of the three blocks, averaged over 10 us of transient with EN_A_B high, is 0.02 nA at ff_hot.

Open issues
-----------

- A reset of 2.5 us alone did not settle at ss_cold: the PMOS inputs carry about 0.65 uA during reset, so lifting the outputs from VSSA and slewing CMS with the 0.3 uA amplifier takes longer. The sequencer holds RST from EN through the bias wait (22.5 us), which settles at every corner.
- With the DTLNA hold closed 0.5 us after the reset release instead of during reset, the cta1_loop outputs went to the rail at tt and ss_cold. The cause is not found; the whole-macro benches, whose first hold comes 3.75 us after the release, wake normally.
- The reset common-mode loop rings at tt during reset, though it has settled by release.
- The bias draws 0.51 uA at tt, slightly above its 0.5 uA budget.
- The gate levels come from replicas, so device mismatch appears as a differential output offset after reset. No mismatch run has been made yet.
- Linearity (HD3 at 1.4 Vpp) and output range have not been simulated.

Device facts
------------

- nfet_01v8 with W = 0.42 um and L = 20 um has no operating point at zero bias at ss_cold in ngspice. Long NMOS diodes here use W = 0.5 um.
- An NMOS switch at 0.8 V with its gate at VDDA measures 67 kOhm (W/L = 4) at ss_cold, so the reset switches at the outputs have no dead band there.
