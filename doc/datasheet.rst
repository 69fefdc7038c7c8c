alcove-frontend
===============

alcove-frontend is a SKY130 hard-macro front end for a sensor-node MCU. It amplifies a differential signal of microvolts to 20 mV from a source of up to 100 kOhm a side by 31 dB, with more than 20 MOhm of input resistance, from about 5 uW. A ping-pong pair of series-parallel switched-capacitor stages (the DTLNA) gives a passive gain of 7. CTA1, an inverter-based capacitive amplifier with a gain of 5, drives the outputs. The input-resistance-boosting (IRB) loop samples CTA1's output with an 8:1 downconverter and presets the DTLNA's bottom plates from precharge capacitors, so the input supplies almost none of their charge. A sequencer in the macro makes every phase from a 1.6 MHz clock and orders the wake-up.

::

     100k          DTLNA, gain 7             CTA1, gain 5
   INP ─/\/\─┬─► P path: stage A | B ─► XP ─┬─[inverter amplifier]─┬─► OUTP
   INN ─/\/\─┴─► N path: stage A | B ─► XN ─┴─[   with CMFB      ]─┴─► OUTN
                 precharge (TRIM3..0) ◄── 8:1 downconverter ◄── OUTP, OUTN
   CLK, EN ──► sequencer ──► switch drivers        bias, power-down switches

Every figure below names its source: the model, the schematic (every block but the array, with junction areas and estimated wire loads), or the extracted array, which the whole-macro benches simulate in place of its schematic. Unless a row says otherwise, the figures come from the clean-clone CI run of ``.ci/run`` on commit 719dcc6 (2026-12-21), which ran every bench at the three corners below, with the committed trim code 2 (circuits/trim_code.inc).

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Devices
     - VDDA, VDDD
     - Temperature
     - Resistors and capacitors
   * - tt
     - typical
     - 1.8 V
     - 27 C
     - typical
   * - ss_cold
     - slow
     - 1.62 V
     - -40 C
     - high
   * - ff_hot
     - fast
     - 1.98 V
     - 85 C
     - low

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - INP, INN
     - in
     - VCM +- 20 mV
     - Differential input, full scale 40 mVpp
   * - VCM
     - in
     - 0.45 V
     - Input common mode, and the reference of the precharge lines, the bottom-plate reset and CTA1's input plates. It must be driven from a source of at most 1 kOhm, the source of the whole-macro testbenches, because a larger source resistance moves the R_in null toward over-compensation
   * - OUTP, OUTN
     - out
     - common mode 0.82 to 0.87 V, +-0.35 V
     - CTA1 outputs for 1 pF each, valid in the window below
   * - CLK
     - in
     - VDDD
     - 1.6 MHz
   * - EN
     - in
     - VDDD
     - High wakes the macro; low powers it down and resets the sequencer. Low until VDDA, VDDD and CLK are valid
   * - TRIM0 to TRIM3
     - in
     - VDDD
     - Static precharge code, 0 is untrimmed
   * - READY
     - out
     - VDDD
     - High from CLK edge E131, 82 us after EN
   * - VDDA, VSSA
     - supply
     - 1.62 to 1.98 V
     - Analog blocks and switch drivers
   * - VDDD, VSSD
     - supply
     - 1.62 to 1.98 V, within 0.1 V of VDDA
     - Sequencer

The output common mode is read by the rin testbench at every valid window after the wake-up, with +-5 mV at the input: 0.838 to 0.839 V at tt, 0.862 to 0.863 V at ss_cold and 0.825 to 0.826 V at ff_hot, and 0.824 to 0.859 V over the five mismatch samples at tt (extracted array). Over a long reading it drifts upward, fastest at ff_hot (see Reading).

Using it
--------

We count the rising edges of CLK from E0, the first one at which EN is high. The frame is 16 cycles (10 us) and starts at E1. Each stage samples for seven cycles (from the middle of one cycle to the middle of the seventh after it) and holds for five, and the two stages alternate, so the output carries a new value every half frame. The output holds that value over the last cycle of each hold, the cycle that ends at every eighth edge E8m from E32 on. This is the valid window. The ADC should sample at its end, where the differential output is within 0.25% of its value over the whole window (row valid_ripple). Outside the window the output steps by about 3% as a hold opens (development run of rin at tt on the first extracted array).

* **Power-up.** EN must stay low until VDDA, VDDD and CLK are valid, because the sequencer's flops have no power-on reset. After a supply dip below 1.62 V with EN high, EN must go low for at least two CLK cycles, and the outputs mean nothing until READY rises again.
* **Wake-up.** EN high starts the bias at E1 and holds CTA1 in reset from E1 to E21 (12.5 us), with both stages sampling. The first hold starts at E27, and READY rises at E131. The output is within 1% of its settled value 70.3 us after EN at the slowest corner, so READY marks a settled output at every corner.
* **Reading.** CTA1's gates float after the wake-up reset, so a reading is limited in length. In development runs of CTA1 with its bias and loads (schematic, no mismatch) the gain held for 3 s at typical while the output common mode rose about 13 mV/s. With fast devices at 85 C the output common mode rose 50 mV in 13 ms and stood at 1.29 V after 0.1 s, and the gain fell by 2% after about 0.15 s (see the limits below). A new wake-up (EN low for at least two CLK cycles, then high) resets CTA1.
* **Overload.** An input beyond full scale can leave an error at the output that stays until the next wake-up, so after an overload EN must go low for at least two CLK cycles, and the outputs mean nothing until READY rises again (no run of the project measures that error).
* **Trim.** TRIM sets the precharge on the DTLNA's bottom plates. Code 2 is the one chosen at typical on the extracted array (R_in against code in the figure below), and code 0 is untrimmed. The code must not change while EN is high.
* **Power-down.** EN low opens every DTLNA switch, turns off the bias and CTA1, and pulls the outputs to VSSA. The stages keep the last reading's charge, which the next wake-up clears.

Electrical characteristics
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 34 12 10 10 10 12 12

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Unit
     - Source
   * - Gain, 1 kHz 2 mVpp from 100 kOhm a side, code 0
     - 29 to 32
     - 30.65
     - 30.72
     - 30.62
     - dB
     - extracted array
   * - DC gain of the woken macro, +-5 mV, code 2
     - 29 to 32
     - 30.73
     - 30.78
     - 30.69
     - dB
     - extracted array
   * - Input resistance, code 2
     - at least 20
     - 46.4
     - 266
     - 37.2
     - MOhm
     - extracted array
   * - Input resistance, five mismatch samples at tt
     - at least 20
     - 46.0 to 48.2
     -
     -
     - MOhm
     - extracted array
   * - EN to output within 1% of settled
     - at most 100
     - 65.3
     - 70.3
     - 60.3
     - us
     - extracted array
   * - Output error at the first valid window after READY
     - at most 1
     - 0.23
     - 0.27
     - 0.29
     - %
     - extracted array
   * - Output departure over the valid window
     - at most 0.25
     - 0.11
     - 0.14
     - 0.12
     - %
     - extracted array
   * - THD, 1 kHz 40 mVpp
     - at most -56 (project)
     - -64.3
     - -65.3
     - -66.3
     - dBc
     - extracted array
   * - THD, 200 Hz 40 mVpp
     - at most -50
     - -80.1
     - -77.7
     - -79.4
     - dBc
     - model
   * - Dynamic range, 1 Hz to 1 kHz, 40 mVpp full scale, source noise excluded (estimate)
     - at least 70
     - 71.8
     - 73.6
     - 51.7 (out of reach)
     - dB
     - model
   * - Input-referred noise, 1 Hz to 1 kHz (estimate)
     -
     - 3.64
     - 2.94
     - 36.9
     - uVrms
     - model
   * - NEF with the pi/2 factor and the whole VDDA current (estimate, stretch)
     - at most 4
     - 9.5
     - 8.5
     - 91.0
     -
     - model
   * - Model against transistors on untrimmed DC gain
     - at most 0.3
     - 0.013
     - 0.003
     - 0.031
     - dB
     - model and extracted array
   * - Active VDDA power
     - at most 12
     - 5.23
     -
     -
     - uW
     - extracted array
   * - Power-down VDDA current
     - at most 100
     -
     -
     - 0.16
     - nA
     - extracted array
   * - CTA1 differential and common-mode phase margin
     - at least 60 and 45
     - 88.4, 85.3
     - 88.2, 85.2
     - 88.6, 85.5
     - deg
     - schematic
   * - Bias start-up, EN to reference within 5%
     - at most 20
     - 9.8
     - 11.9
     - 7.5
     - us
     - schematic
   * - Precharge lines within 1%, worst of 11 output cases
     - at most 2
     - 0.94
     - 0.94
     - 0.94
     - frames
     - extracted array
   * - Settled precharge line short of (OUTP - OUTN)/4, outputs at 0.81 and 0.87 V common mode +-87.5 mV
     - at most 10 (project)
     - 5.79
     - 3.38
     - 6.53
     - %
     - extracted array
   * - The same at 0.95 V common mode
     - at most 10 (project)
     - 4.79
     - 3.67
     - 6.44
     - %
     - extracted array
   * - Sequencer worst setup or hold slack, slow and fast Liberty, 5% derate
     - at least 0
     - 0.21
     -
     -
     - ns
     - routed sequencer

The sequencer's self-checking testbench and its reset test in Icarus report no failure and no unknown output, and its detailed routing has no violation (same run).

cta1_loop and the model's CTA1 run follow the sequencer's wake-up (RST from E1 to E21, the first hold at E27) and load CTA1 with the ADC, the top level's wire and the real downconverter. cta1_loop reads the lower phase margin of the downconverter's string in series and in parallel.

Noise budget
------------

The noise is an estimate. ngspice has no periodic noise analysis, so the model adds the sampled kT/C of the stages, CTA1's output noise from .noise (folded from above 100 kHz, since the output is read once a half frame), and the shot noise of the junction leakage on CTA1's floating gates. Input-referred, 1 Hz to 1 kHz, in uVrms (model, same run):

.. list-table::
   :header-rows: 1

   * - Term
     - tt
     - ss_cold
     - ff_hot
   * - Sampled kT/C of the stages
     - 1.59
     - 1.32
     - 1.85
   * - Precharge kT/C
     - 0.10
     - 0.08
     - 0.13
   * - CTA1, in band and folded
     - 2.54
     - 2.34
     - 4.90
   * - Gate leakage shot noise
     - 2.05
     - 1.20
     - 36.5
   * - Total
     - 3.64
     - 2.94
     - 36.9

The leakage term at tt and ss_cold is mostly ngspice's gmin of 1e-15 S across each junction, which the model keeps. At ff_hot each gate leaks 0.32 pA (cta1_leak, schematic), and the random walk that its shot noise drives dominates the band.

.. image:: model_noise.png

Power
-----

At tt (1.8 V, 27 C) the macro draws 2.90 uA from VDDA (model's transistor run, two frames after wake-up). CTA1 and the bias draw 2.60 uA together (cta1_loop after reset, 2.57 uA in the model's CTA1 run), of which CTA1's tail carries 2.08 uA (cta1_loop). The rest is the switch drivers, the downconverter and the switched capacitance.

.. list-table::
   :header-rows: 1

   * - Block
     - Current (uA)
     - Power (uW)
   * - CTA1
     - 2.08
     - 3.75
   * - Bias
     - 0.52
     - 0.93
   * - Switch drivers, downconverter and switched capacitance
     - 0.30
     - 0.54
   * - Whole macro
     - 2.90
     - 5.22

The rin bench reads 5.23 uW over its own window (row power).

Area
----

The drawn DTLNA array covers 50,525 um2 (alcove_array.area_um2, from the layout script's GDS). Its 24 sampling units sit in common centroid inside a ring of 32 dummies, and the N path mirrors the P path. The extracted bottom plates are 146.2 fF on the P path and 146.8 fF on the N path (the extraction of the drawing with C_PC3 of 40 fF in the array notes). CTA1, the downconverter, the bias, the drivers and the sequencer are not drawn yet, so the macro's total area is not known.

.. image:: array_layout.png

Curves
------

Transfer at full scale and its spectrum, from the model at tt: a 200 Hz tone of 40 mVpp, read at every valid window. The model counts CTA1's polynomial and the linear charge network only, so its harmonics lie well below the transistors' (-68 dBc at 1 kHz).

.. image:: model_transfer.png

Input conductance against TRIM code at tt, from the trim search on the extracted array (``make trim``, 2026-12-21, doc/trim_search.csv). The null lies between codes 7 and 8, and code 2 is kept, the last with at least 21 nS, because the null moves 17.9 nS toward over-compensation at ss_cold.

.. image:: rin_trim.png

Wake-up at tt on transistors with the extracted array (the wake bench in the same CI run). The first case ramps both supplies over 100 us with EN low, the second follows a reading at -20 mV. READY is scaled to fit.

.. image:: wake.png

Limits not met
--------------

* **Dynamic range at ff_hot, 51.7 dB against 70 dB, carried as out of reach.** Each of CTA1's floating gates leaks 0.32 pA at 85 C through its reset switch's junction, and the shot noise integrates as a random walk toward 1 Hz. The same leakage moves the whole operating point. In a 3 s development run of CTA1 with its bias and loads at ff_hot (schematic) the output common mode moved 50 mV in 13 ms and reached 1.29 V after 0.1 s, and the gain fell by 2% after about 0.15 s, so with fast devices at 85 C the output leaves the port table's common-mode range within 0.1 s of the reset. No DC scheme for CTA1 that holds bias, dynamic range and R_in at ff_hot has been found. Three attempts (smaller reset switches, twice Cin and Cf, both) reach 58.1 dB at best. CTA1's own in-band and folded noise at ff_hot, 4.90 uVrms, is also above the 4.5 uVrms that 70 dB allows for the whole budget.
* **Input resistance targets.** R_in holds 20 MOhm at the three corners and in the mismatch samples at tt, but the project's 40 MOhm at every corner and the 100 MOhm stretch at tt are missed: 37.2 MOhm at ff_hot and 46.4 MOhm at tt. The null moves 23 nS between ss_cold and ff_hot at code 2, and the bank has no code that keeps ss_cold short of the null and ff_hot at 40 MOhm. The crossing runs were not repeated on this design; at the crossings that join low supply with passives high, R_in at code 2 was 103 and 111 MOhm (-40 and 85 C, development runs).
* **NEF stretch.** 9.5 at tt against 4.
* **Linearity in the model.** The model's THD leaves out switch charge and capacitor nonlinearity. The transistor row at 1 kHz is the binding figure.
