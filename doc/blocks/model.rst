Behavioural model
=================

The model (alcove/model.py) estimates what a transient of the macro cannot give in CI time: dynamic range over 1 Hz to 1 kHz, distortion at 200 Hz and the NEF. Its bench (alcove/model_bench.py, bench ``model``) runs three block simulations at the corner it is given, through the corner's header and cells from signoff, and then the model. Nothing is shared with other benches or kept between runs.

Block runs
----------

* **Capacitance.** The array (extracted in CI) and the downconverter, every switch open, every probed node on its own source. One .ac run a node gives the Maxwell capacitance matrix over 57 nodes: the 24 sampling units with their plates, the precharge and bank nodes, the downconverter's plates, the pins, XP, XN and the outputs. The same deck checks that a res_high_po unit makes 4kTR in .noise (ratio 1.00 at every corner).
* **CTA1.** CTA1 with the bias and the power-down switches, a stage (three 2 pF units in series) on each input, 1 pF and the top level's 20 fF of wire on each output, and the real downconverter. The run follows the sequencer's wake-up from benches/wake_edges.inc: power and RST at E1, RST low at E21 (12.5 us), the stage sampling VCM until the middle of E24 and its hold closed from E27, and the string in its parallel, clear and series phases before the release and in series after it. From E32 a slow triangle of +-0.5 V at the stage gives the transfer, fitted with a fifth-order polynomial over +-0.17 V on the input plates (1.2 times full scale). This transient runs with KLU (benches/model/cta1.sp). A second run (benches/model/cta1_hold.sp) holds the state after reset that the first read, with 1 TH inductors on the floating nodes, and an operating point with gmin at 1e-15 gives each node's leakage. .noise (sparse solver, checked in the log) gives the output noise with the stage on the input, .ac runs with a current into each floating node give its transfer to the output, and one more gives the input-plate capacitance with the hold open.
* **Woken macro.** The whole macro on transistors with code 0, +5 mV through the wake-up and -5 mV from 130 us, read at the valid windows from 110 to 130 us and from 190 to 210 us. This is the untrimmed gain that the model is compared with, and the supply current for the NEF, averaged over whole frames.

Equations
---------

The DTLNA, the precharge bank and the downconverter are a charge network on the extracted matrix. Each half cycle of the frame closes the switches of the frame table, drives INP, INN, VCM and the outputs, and conserves the charge of every floating group. CTA1 is the fitted polynomial from its input plates to its output. The network gives the DC gain and the input current from +-5 mV, and the readings of a 200 Hz tone at the valid windows. Its closed forms are kept beside it and tested against it:

* the single-ended gain A = 1 + sum(chi_i / chi_N), chi_(i+1) = chi_i + alpha sum(chi_1..chi_i) (JSSC article, Section II.B, eqs. 5 and 6), and 2A - 1 for the two paths (Section III.B);
* R_in of one unboosted stage, 1 / (C_BP f_s (N + 1 - A)) (Section II.D, eq. 15);
* R_in with every bottom plate preset to its hold voltage, 1 / (N (N + 1) C_BP f_s) for the ping-pong pair, 21 MOhm at 40 fF (review case R1), and four times that with the plates on VCM before sampling.

Note that the article's parasitics swing by i V_IN from sampling to hold, which here is true of the top plates. The bottom plates b2 and b3 sample on the opposite pin and swing by 2 and 3 V_DM, so the same C_BP costs more gain on them. The tests check the network against both.

Noise is referred to the input by the model's gain and summed as power over 1 Hz to 1 kHz:

* sampled kT/C of the stages, 2N kT / (C_S f_s) divided by the DTLNA gain squared, with C_S from the matrix;
* the precharge's kT/C left on each precharged plate, (C_BP / C_S)^2 kT / (C_PC + C_BP) on two plates a path;
* CTA1's output noise from .noise, in band and folded from above 100 kHz, because the output is read once a half frame (200 kS/s);
* shot noise 2qI of each floating node's leakage times its transfer to the output. The transfer falls as 1/f, so this term grows as a random walk toward 1 Hz.

CTA1's reset noise is a fixed offset after the one reset at wake-up and is left out of the band. The dynamic range is 14.1 mVrms over the total, and the NEF uses the pi/2 noise bandwidth and the macro's whole VDDA current ("Quantifying Biomedical Amplifier Efficiency", section "History").

What it leaves out
------------------

* Switch charge injection and clock feedthrough. The network's switches are ideal, so its R_in (rin_mohm, printed but not judged) misses the switch charge that moves the null on transistors. With the committed code 2 it gives 30.4, 45.7 and 22.4 MOhm at tt, ss_cold and ff_hot against 54.3, 58.2 and 37.9 MOhm on transistors (CI run on 80e8354).
* Nonlinear capacitance of the MIM units and the junctions, and the IRB line's gain against amplitude. The model's THD counts CTA1's polynomial alone, -76.4 to -80.1 dBc at the three corners, while the transistors read -63.6 to -68.5 dBc at 1 kHz (row thd_transistors, both in the CI run on 80e8354). The transistor row is the binding check on linearity.
* ngspice's gmin of 1e-15 S across every junction in the leakage point, which adds about half of the kit's own leakage at tt and sets the floor at ss_cold.

Results
-------

See the datasheet, which gives each figure with its corner and run.
