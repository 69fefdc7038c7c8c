# alcove-frontend

alcove-frontend is a SKY130 hard-macro sensor front end for a sensor-node MCU. It amplifies a microvolt differential signal from a high-impedance source by 31 dB from about 5 uW. A ping-pong pair of series-parallel switched-capacitor stages (the DTLNA) gives a passive gain of 7, and CTA1, an inverter-based capacitive amplifier, adds 5 and drives the outputs. The input-resistance-boosting (IRB) loop samples CTA1's output with an M:1 downconverter and presets the DTLNA's bottom plates from precharge capacitors, so the input supplies almost no charge. A SystemVerilog sequencer makes every phase from a 1.6 MHz clock and orders the wake-up.

```
         100k              DTLNA (alcove_array)                    CTA1 (alcove_cta1)
INP ──/\/\──┬──► P path: stage A | stage B, 3 x 2 pF ──► XP ─┬─[split-gate inverter]─┬──► OUTP
INN ──/\/\──┴──► N path: stage A | stage B           ──► XN ─┴─[  amplifier + CMFB ]─┴──► OUTN
                 precharge C_PC2 (4-bit TRIM), C_PC3 ◄── PCP/PCN ◄── M:1 downconverter (alcove_downconv)
CLK, EN ──► sequencer (rtl/alcove_seq.sv in d_cosim) ──► alcove_drivers ──► every switch
alcove_bias (beta multiplier, start-up) ──► CTA1 levels       alcove_pdsw: headers and clamps
```

## Results

Every figure below is from the clean-clone CI run of `.ci/run` on commit 719dcc6 ("Run cta1_loop with KLU and split the model's CTA1 run into a KLU transient and a Sparse hold run, which the low-Vt series NMOS needed to keep them converging", 2026-12-21), with the committed trim code 2 where a row uses it and code 0 where a row is untrimmed. The whole-macro rows (chain, thd, rin, wake, pdown), the downconverter testbenches and the model's transistor run simulate the extracted array with every other block as its schematic, which carries junction areas and estimated wire loads. The block rows (cta1_loop, bias_start, drivers) are schematic. array_gain and the area are from the drawn array alone. The model rows come from the Python model on block runs at each corner (doc/blocks/model.rst), and their noise figures are estimates. Every figure of the whole macro is read at the output's valid window (see Timing). The datasheet (doc/datasheet.rst) gives the same figures with the power by block, the noise budget and the main curves.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| gain: 1 kHz, 2 mVpp from 100 kOhm a side, code 0 (dB) | 29 to 32 | 30.65 | 30.72 | 30.62 | extracted array |
| function: DC gain of the woken macro, +-5 mV (dB) | 29 to 32 | 30.73 | 30.78 | 30.69 | extracted array |
| rin: input resistance, committed code (MOhm) | at least 20 | 46.4 | 266 | 37.2 | extracted array |
| rin_mismatch: 5 samples at tt (MOhm) | at least 20 | 46.0 to 48.2 | | | extracted array |
| rin_stretch (MOhm, stretch) | at least 100 | 46.4 (missed) | | | extracted array |
| output common mode at the valid windows, +-5 mV (V) | | 0.838 to 0.839 | 0.862 to 0.863 | 0.825 to 0.826 | extracted array |
| wake: EN to output within 1% (us) | at most 100 | 65.3 | 70.3 | 60.3 | extracted array |
| wake_margin: the same with 20% margin (us) | at most 80 | 65.3 | 70.3 | 60.3 | extracted array |
| wake_ready: output error at READY (%) | at most 1 | 0.23 | 0.27 | 0.29 | extracted array |
| valid_ripple: output over the valid window (%) | at most 0.25 | 0.11 | 0.14 | 0.12 | extracted array |
| thd_transistors: 1 kHz, 40 mVpp (dBc) | at most -56 | -64.3 | -65.3 | -66.3 | extracted array |
| power: active analog supply, 1.8 V, 27 C (uW) | at most 12 | 5.23 | | | extracted array |
| pdown: power-down analog current (nA) | at most 100 | | | 0.16 | extracted array |
| dr: dynamic range, 1 Hz to 1 kHz, 40 mVpp, estimate (dB) | at least 70 | 71.8 | 73.6 | 51.7 (out of reach) | model |
| thd: 200 Hz, 40 mVpp (dBc) | at most -50 | -80.1 | -77.7 | -79.4 | model |
| nef_stretch: NEF with the pi/2 factor, estimate (stretch) | at most 4 | 9.5 (missed) | 8.5 (missed) | 91.0 (missed) | model |
| model_gain: model against transistors on untrimmed gain (dB) | at most 0.3 | 0.013 | 0.003 | 0.031 | model and extracted array |
| cta1_pm: differential loop phase margin (deg) | at least 60 | 88.4 | 88.2 | 88.6 | schematic |
| cta1_cm_pm: common-mode loop phase margin (deg) | at least 45 | 85.3 | 85.2 | 85.5 | schematic |
| bias_start: EN to reference within 5% (us) | at most 20 | 9.8 | 11.9 | 7.5 | schematic |
| downconv_settle: precharge lines within 1%, worst of 11 cases (frames) | at most 2 | 0.94 | 0.94 | 0.94 | extracted array |
| downconv_line: settled line short of (OUTP - OUTN)/4, 0.81 and 0.87 V common mode (%) | at most 10 | 5.79 | 3.38 | 6.53 | extracted array |
| downconv_line at 0.95 V common mode (%) | at most 10 | 4.79 | 3.67 | 6.44 | extracted array |
| drivers_leak: drivers with every phase low (nA) | at most 40 | 0.051 | 0.043 | 0.093 | schematic |
| rin_check: the rin windows on a known 50 MOhm (MOhm) | 45 to 55 | | 50.0 | | resistor |
| array_gain: the drawn array alone (dB) | 15.02 to 18.02 | 16.81 | 16.76 | 16.79 | extracted |
| seq_bench: sequencer testbench failures | at most 0 | 0 | | | RTL, Icarus |
| seq_reset: unknown outputs after power-up reset | at most 0 | 0 | | | RTL, Icarus |
| seq_slack: worst setup or hold slack, slow and fast Liberty, 5% derate (ns) | at least 0 | 0.21 | | | routed sequencer |
| seq_route: violations after detailed routing | at most 0 | 0 | | | routed sequencer |

Both configurations ran whole. signoff/alcove.toml ended SIGNOFF OPEN with one row open, listed in signoff/pending, and its three planted faults caught (pdown, seq_bench, and thd at -35.9, -36.1 and -30.8 dBc). The dynamic range at ff_hot is out of reach: the shot noise of the 0.32 pA leakage on each of CTA1's floating gates sets it (the datasheet's noise budget, and three attempts in Design failures, Model). signoff reads each out_of_reach record of the locked row as a file, finds none, and reports the row as an error, which the pending row covers. signoff/alcove_array.toml ended SIGNOFF PASS, with zero DRC errors in Magic and KLayout, an LVS match, and its planted fault caught. The wake figures are read at every valid window, so their resolution is 5 us.

Against the CI run on 80e8354, the downconverter's series gates now have low-Vt NMOS of the same size, which mends the line at 0.95 V common mode at ss_cold (10.06% short before, 3.67% now; Design failures, Switch drivers and downconverter). At 1.62 V the line is now as accurate as at 1.8 V, so the R_in null moved toward over-compensation at ss_cold (266 MOhm with code 2 against 58.2 MOhm) and the trim guard became 21 nS (Trim); the search still commits code 2. The line at tt and ff_hot is up to 2.3 points further short than with the standard NMOS (4.79% against 2.54% at 0.95 V at tt), and every line holds its 10% at every corner. The THD on transistors moved from -68.0, -68.5 and -63.6 dBc to -64.3, -65.3 and -66.3 dBc at tt, ss_cold and ff_hot, because the IRB loop is the compressing element (design review S6) and its line changed. The other whole-macro figures moved by at most 0.12 dB and 0.03 points. cta1_loop now runs with KLU, and the model's CTA1 run is a KLU transient and a Sparse hold run: with Sparse alone and the low-Vt NMOS, cta1_loop stopped at ff_hot and the planted CTA1 fault stopped the model at ss_cold (Design failures, Testbenches and simulation). The model figures are those of the single run to the fourth digit. The crossing and mismatch runs in doc/crossings.rst (`make crossings`, 2026-12-21) are of an earlier design, with the downconverter's series gates twice as large, standard-Vt and code 1, and were not run again on this one (listed in signoff/pending). On that design every row held at every crossing but downconv_settle with ff devices and passives high (2.44 frames against 2), which came from the simulator's tolerance on the downconverter's floating string. On this design rin alone ran at four crossings (Trim).

The drawn array covers 50,525 um2 (alcove_array.area_um2). Its 24 sampling units sit in common centroid, each capacitor's two units point-symmetric about the centre, inside a ring of 32 dummy units on VSSA, and the N path is the mirror of the P path. In the extraction of the drawing with C_PC3 of 40 fF the six bottom plates of the P path totalled 146.2 fF to VSSA and those of the N path 146.8 fF (doc/blocks/array.rst).

![alcove_array layout](doc/array_layout.png)

## Ports

| Port | Dir | Level | Function |
|---|---|---|---|
| INP, INN | in | VCM +- 20 mV | Differential input, full scale 40 mVpp |
| VCM | in | 0.45 V | Input common mode; reference of the precharge lines, of the bottom-plate reset and of CTA1's input plates. It must be driven from a source of at most 1 kOhm, the source of the whole-macro testbenches, because a larger source resistance moves the R_in null toward over-compensation |
| OUTP, OUTN | out | common mode 0.82 to 0.87 V, +- 0.35 V | CTA1 outputs, each for a 1 pF load; valid in the window below. The common mode is read at the valid windows after the wake-up: 0.838, 0.862 and 0.825 V at tt, ss_cold and ff_hot, 0.824 to 0.859 V over the mismatch samples at tt (rin). It drifts over a long reading (Open items) |
| CLK | in | VDDD | 1.6 MHz |
| EN | in | VDDD | Low until VDDA, VDDD and CLK are valid; high wakes the macro; low resets the sequencer and powers down |
| TRIM0 to TRIM3 | in | VDDD | Static precharge code; 0 is untrimmed |
| READY | out | VDDD | High from CLK edge E131, 82 us after EN, once the output has settled |
| VDDA, VSSA | supply | 1.62 to 1.98 V | Analog blocks and switch drivers |
| VDDD, VSSD | supply | 1.62 to 1.98 V, within 0.1 V of VDDA | Sequencer |

## Timing

Count the rising edges of CLK from E0, the first one at which EN is high. The frame is 16 cycles (10 us) and starts at E1. Stage A samples from the middle of cycle 0 to the middle of cycle 7, precharges in cycle 8 and holds in cycles 10 to 14, and stage B does the same eight cycles later. The bottom plates go to VCM in the second half of the cycle before sampling (VA in 15, VB in 7). The output holds one value per half-frame over the last cycle of each hold, the CLK cycle that ends at every eighth edge E8m from E32 on. This is the valid window, and the ADC should sample at its end. Over the window the differential output stays within 0.25% of its final value (row valid_ripple). Outside it the output steps by about 3% when a hold opens (2.8 to 3.1% in a development run of rin at tt on the first extracted array), because the hold switches release their channel charge onto CTA1's input plates, and spikes at the start of the downconverter's series phase. Every figure in this project is read 50 ns before the end of a valid window.

The wake-up runs from E0: two synchroniser cycles, the bias and the CTA1 reset until E21, both stages sampling from the middle of cycle E0 (stage A until the middle of E24, stage B without a break until the middle of E32), the first hold from E27, and READY from E131. EN must stay low until VDDA, VDDD and CLK are valid, because the sequencer's flops start in an unknown state and the macro has no power-on reset. The wake bench ramps both supplies over 100 us with EN low and CLK running before EN rises. The macro does not detect a supply dip. An input beyond full scale can leave an error at the output that stays until the next wake-up (no run of the project measures that error). After any dip of VDDA or VDDD below 1.62 V with EN high, and after an overload, the MCU must hold EN low for at least two CLK cycles and wait for READY again; until then the outputs and READY carry no meaning.

## Using it

The project needs ngspice 45, Verilator 5 (with g++ and make), Icarus Verilog 13, Python 3.11 with the packages in requirements.txt, and `signoff`, the sign-off command installed on the design machines. signoff's last line is its verdict: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

```
make sim     # builds the sequencer library, then the chain and rin benches at tt
make seq     # the sequencer's self-checking testbench and reset test in Icarus
make test    # pytest, then signoff run on every configuration in signoff/ (each bench at tt, ss_cold and ff_hot)
make trim    # trim search at tt: one rin run a code, writes circuits/trim_code.inc and doc/trim_search.csv
make layout  # draws the DTLNA array, build/gds/alcove_array.gds
make plot    # draws doc/array_layout.png from that GDS
make flow    # the sequencer through the stock OpenROAD flow, then its slack and routing violations
make datasheet RUN=build/signoff/alcove/spec LABEL=...   # the datasheet's curves from a whole signoff run
```

The layout scripts need the klayout Python module, and the sequencer flow needs the OpenROAD flow scripts at $FLOW_HOME (with Yosys and OpenROAD) and the SKY130 PDK at $PDK_ROOT. The machine's EDA install provides them. The drawn array is signed off in its own configuration (signoff/alcove_array.toml); its figures are in doc/blocks/array.rst.

The sequencer's testbench (rtl/tb/alcove_seq_tb.sv) checks every output a quarter cycle after each clock edge against the frame table and the wake-up edges of Timing, every pair of phases that share a node for overlap, the wake order, EN dropped mid-frame, mid-wake-up and for less than a clock period, and READY against the slowest settling time of the wake bench. The reset test (rtl/tb/alcove_seq_reset_tb.sv) starts with EN low and CLK running, as at power-up, and counts the output bits that are unknown there and again three frames after EN rises. tools/seq_rtl.py runs both and prints `failures` and `unknown_outputs`.

`.ci/run` installs what it needs, builds everything from source, runs `make test` and prints signoff/pending.

The datasheet is doc/datasheet.rst. Block notes, the model's among them, are in doc/blocks, the review of the plan in doc/design_review.rst and the design failures met so far in doc/failures.rst.

## Trim

The code is chosen at typical by `make trim` on the extracted array as the last code whose input conductance is at least 21 nS. From tt the null moves furthest toward over-compensation at ss_cold: 17.9 nS at code 2, from 21.6 nS at tt to 3.75 nS (R_in of 46.4 and 266 MOhm in the CI run above). The five mismatch samples of the earlier design moved it by up to 2.7 nS more, and the guard is the sum; those of this design moved it by at most 0.8 nS toward over-compensation (20.7 to 21.7 nS). The crossings that join low supply with passives high are not yet in that guard (signoff/pending, trim_crossings); development runs at code 2 gave 9.7 and 9.0 nS there at -40 and 85 C, and 27.3 nS with ss devices and passives low at 1.62 V and -40 C. The search of 2026-12-21 (doc/trim_search.csv, extracted array, tt, with low-Vt NMOS in the downconverter's series gates) finds the sign change between codes 7 and 8, inside the bank, and commits code 2. Code 0 is the untrimmed code of the gain rows. `python3 tools/trim.py --table-only` chooses the code again from the committed table without simulating.

| Code | R_in at tt (MOhm, extracted array) |
|---|---|
| 0 (untrimmed) | 28.9 |
| 1 | 37.5 |
| 2 (committed) | 46.4 |
| 3 | 62.0 |
| 6 | 199 |
| 7 | 837 |
| 8 | -2282 |
| 15 | -54.8 |

## Sequencer flow

`make flow` (`python3 tools/seq_flow.py`) takes rtl/alcove_seq.sv through the kit's stock OpenROAD flow on sky130_fd_sc_hd, with the configuration and SDC in flow/alcove_seq. Yosys, floorplan, placement, clock tree, global and detailed routing run on two threads, and the routed block has 27 flip-flops in a 60 um square core. The script then times it in OpenROAD, one session a corner, each with one Liberty view loaded, parasitics from OpenRCX and the SDC's 5% derate (0.95 early, 1.05 late). It prints the smallest setup or hold slack and the detailed router's violation count, which is read from the flow's route metrics and must agree with the entries of its DRC report. A missing tool, report or figure ends the script with an error and no figure.

Slack of the seq_flow bench in the CI run above:

| Corner | Liberty view | Extraction | Setup slack (ns) | Hold slack (ns) |
|---|---|---|---|---|
| slow | ss, 1.60 V, -40 C | max | 45.57 | 0.912 |
| fast | ff, 1.95 V, -40 C | min | 47.80 | 0.213 |

The two views are the slowest and the fastest of the kit's views around the specification's 1.62 to 1.98 V and -40 to 85 C. On the routed design of the first flow run, with six-cycle sampling, the 100 C views gave more slack (46.22 ns setup with ss at 1.60 V, 0.215 ns hold with ff at 1.95 V). No ff view goes above 1.95 V, so the last 30 mV are left to the early derate. The setup slack is taken against the 50 ns that the SDC gives each phase output to settle after its clock edge, because neither the switch drivers nor the MCU sample the outputs on CLK. EN is asynchronous, so its removal check is dropped and its reset must reach every register within the same 50 ns. Hold is the binding check, on the cycle counter's lowest bit at the fast corner.

## Simulation cost

The clean-clone `.ci/run` on 719dcc6 that made the figures above took 844 s on 8 cores (14.1 minutes) and 71.5 CPU minutes, user and system time of the whole script from `/usr/bin/time`, with an empty HOME.

To measure the cut on one machine at one time, clean clones of both commits ran `.ci/run` side by side, each pinned to four of the eight cores with `taskset` (signoff then runs four jobs at a time in each), with an empty HOME: 4caadc8, the commit before these changes, with the locked limits of this landing, and 719dcc6. 4caadc8 took 113.4 CPU minutes (6805 s) and 2121 s; 719dcc6 took 61.1 CPU minutes (3669 s) and 1151 s, 46% less CPU time. Both ended SIGNOFF OPEN for alcove and SIGNOFF PASS for alcove_array. After 719dcc6 ended, 4caadc8 had the machine to itself for its last 970 s, which can only have made its CPU time smaller, so the cut is not overstated. The machine's speed changes from day to day, which is why the two commits ran at the same time: the clean-clone run on 80e8354, with the same testbenches but standard-Vt series gates, took 142.1 CPU minutes on an earlier day, and the same script on 4caadc8 took 257.7 that day. A clean clone of f0a83d2 (the testbenches of 719dcc6, documents changed since) pinned to two cores with `taskset` ran the whole of `.ci/run` in 2044 s (34.1 minutes) and 60.9 CPU minutes, with every figure equal to the run on 719dcc6 and the same verdicts.

The cuts, each checked against the figures of the run before it:

- KLU in every whole-macro testbench, through benches/frontend.inc. It takes a fifth off each run and gives the same figures to the last printed digit (rin at tt, development run).
- The rin testbench steps at 150 us and ends at 300 us instead of 210 and 390 us. Both windows had settled to 0.01 fC a frame by then at every corner, and R_in moved by at most 0.3%.
- The wake testbench ends at 460 us instead of 560 us. Every wake time is unchanged, and wake_ready moved by up to 0.11 points, because the second case's settled value now comes from 440 to 460 us, where the output still drifts by 0.1%.
- The downconverter testbench runs each output case in a deck of its own with a 100 ns maximum step. The old deck's five cases paid for each other's time steps, and its 2 ns print step had capped every step. Its 11 decks take about 120 s a corner instead of 650 s, new cases included (runs side by side above).

cta1_loop and the model's CTA1 transient also run with KLU now, for convergence rather than time (Design failures, Testbenches and simulation).

Options that were measured and left out, because they moved a figure (development runs at tt on 80e8354's design):

- Letting trtol stay at 7 with the sequencer's XSPICE bridges (`set xtrtol`): chain 30.77 dB against 30.66 dB, and R_in 67.3 MOhm against 54.3 MOhm. At 3 the THD was -60.8 dBc against -68.0 dBc.
- chgtol of 1e-15 C in the rin testbench: R_in at ss_cold 60.6 MOhm against 58.2 MOhm.
- Device bypass (`.options bypass=1`): chain 35.2 dB and THD -27.6 dBc.
- Gear integration: a third more time points in the rin testbench.
- Shorter rin windows: stepping at 140 us and ending at 280 us would move R_in at ss_cold from 266 to about 258 MOhm, because the loop there still moves by about 0.06 nS in the last 10 us before each window's end (read from the waveforms of development runs of rin on the low-Vt design, not run as a deck).

Wall time of each run in the side-by-side runs above, four at a time on four cores each, from the run folders' file times:

| Bench | Simulated time | 4caadc8 (s) | 719dcc6 (s) |
|---|---|---|---|
| chain | 1.11 ms | 289 to 321 | 231 to 244 |
| thd | 1.11 ms | 317 to 335 | 230 to 238 |
| rin, three corners and five samples | 0.39 ms, then 0.30 ms | 208 to 244 | 120 to 137 |
| wake | 0.56 ms, then 0.46 ms, two cases | 128 to 158 | 78 to 81 |
| downconv | 36 us twice (codes 0 and 15): five cases in one deck, then one case a deck in 11 decks | 606 to 692 | 9 to 14 a deck |
| model | 0.21 ms of the woken macro, CTA1 for about 180 us, the capacitance runs | 80 to 85 | 68 to 71 |
| seq_flow | the stock OpenROAD flow and two timing runs | 84 | 72 |
| cta1_loop, pdown, drivers, bias_start, seq_rtl | 40 to 60 us, or RTL | 0 to 22 | 0 to 25 |

The planted fault on the model's thd row reruns the model at every corner. `make crossings` runs the shortest testbenches at every crossing and the mismatch runs, eight at a time; it was not run on this design. `make trim` runs 16 rin runs, eight at a time.

## Open items

signoff/pending lists every row that is not met and every review case not yet repaired. One row is open in signoff/alcove.toml: the dynamic range at ff_hot, a row of the specification's table, which the gate leakage of CTA1 limits to 51.7 dB (three attempts in Design failures, Model, best 58.1 dB), and which the locked limits carry as out of reach. The others are review cases and targets that are not met: no reading length is stated (T1), and CTA1's gates and output common mode drift over a long reading, by about 4 mV/ms at ff_hot; the trim guard does not yet cover the crossings that join low supply with passives high (T2); CTA1's folded noise at ff_hot is above what 70 dB allows (T6); the spread of the R_in null leaves 37.2 MOhm at ff_hot, under the 40 MOhm target, and the 100 MOhm stretch missed; and the crossing and mismatch runs were not run again on this design. The stretch rows (R_in of 100 MOhm, NEF of 4) are printed and missed.
