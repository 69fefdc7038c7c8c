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

Every figure below is from transistor simulation of the schematic (SPICE netlists with junction areas and estimated wire loads; nothing is extracted yet) in `signoff run signoff/alcove.toml` of the clean-clone CI run on commit "Correct the CPU figures in the notes and drop the top netlist's header" (2026-12-20), with the committed trim code 0 where a row uses it. The model rows are not measured yet.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| gain: 1 kHz, 2 mVpp from 100 kOhm a side, code 0 (dB) | 29 to 32 | 31.02 | 31.05 | 31.04 |
| function: DC gain of the woken macro, +-5 mV (dB) | 29 to 32 | 31.05 | 31.08 | 31.06 |
| rin: input resistance, committed code (MOhm) | at least 20 | 32.3 | 148.6 | 28.9 |
| rin_mismatch: 5 samples at tt (MOhm) | at least 20 | 31.2 to 32.3 | | |
| rin_stretch (MOhm, stretch) | at least 100 | 32.3 (missed) | | |
| wake: EN to output within 1% (us) | at most 100 | 80 | 100 | 80 |
| power: active analog supply, 1.8 V, 27 C (uW) | at most 12 | 5.24 | | |
| pdown: power-down analog current (nA) | at most 100 | | | 0.14 |
| cta1_pm: differential loop phase margin (deg) | at least 60 | 88.4 | 88.2 | 88.6 |
| cta1_cm_pm: common-mode loop phase margin (deg) | at least 45 | 85.4 | 85.3 | 85.6 |
| bias_start: EN to reference within 5% (us) | at most 20 | 9.8 | 11.9 | 7.5 |
| downconv_settle: precharge lines within 1% (frames) | at most 2 | 1.44 | 1.44 | 1.44 |
| drivers_leak: drivers with every phase low (nA) | at most 40 | 0.043 | 0.036 | 0.079 |
| dr, thd, nef_stretch, model_gain (model) | | not measured | | |
| seq_bench, seq_reset, seq_slack, seq_route | | not measured | | |

The wake figure is read from 10 us frame averages, so its resolution is 10 us; at ss_cold it meets the limit with no margin. The bias draws 0.51 uA and CTA1 1.86 uA at tt (cta1_loop and bias_start); the rest of the 5.24 uW is the switch drivers and the switched capacitance.

## Ports

| Port | Dir | Level | Function |
|---|---|---|---|
| INP, INN | in | VCM +- 20 mV | Differential input, full scale 40 mVpp |
| VCM | in | 0.45 V | Input common mode; reference of the precharge lines and of CTA1's input plates |
| OUTP, OUTN | out | common mode 0.84 to 0.95 V, +- 0.35 V | CTA1 outputs, each for a 1 pF load; valid in the window below |
| CLK | in | VDDD | 1.6 MHz |
| EN | in | VDDD | Low until VDDA, VDDD and CLK are valid; high wakes the macro; low resets the sequencer and powers down |
| TRIM0 to TRIM3 | in | VDDD | Static precharge code; 0 is untrimmed |
| READY | out | VDDD | High from CLK edge E131, 82 us after EN, once the output has settled |
| VDDA, VSSA | supply | 1.62 to 1.98 V | Analog blocks and switch drivers |
| VDDD, VSSD | supply | VDDA +- 0.1 V | Sequencer |

## Timing

Count the rising edges of CLK from E0, the first one at which EN is high. The frame is 16 cycles (10 us) and starts at E1. The output holds one value per half-frame over the last cycle of each hold, the CLK cycle that ends at every eighth edge E8m from E32 on. This is the valid window, and the ADC should sample at its end. Over the window the differential output stays within 0.25% of its final value (row valid_ripple). Outside it the output steps by about 3% when a hold opens, because the hold switches release their channel charge onto CTA1's input plates, and spikes at the start of the downconverter's series phase. Every figure in this project is read 50 ns before the end of a valid window.

The wake-up runs from E0: two synchroniser cycles, the bias and the CTA1 reset until E21, both stages sampling until E24, the first hold from E27, and READY from E131. EN must stay low until VDDA, VDDD and CLK are valid, because the sequencer's flops start in an unknown state and the macro has no power-on reset. The wake bench ramps both supplies over 100 us with EN low and CLK running before EN rises. The macro does not detect a supply dip. After any dip of VDDA or VDDD below 1.62 V with EN high, the MCU must hold EN low for at least two CLK cycles and wait for READY again; until then the outputs and READY carry no meaning.

## Using it

The project needs ngspice 45, Verilator 5 (with g++ and make), Python 3.11 with the packages in requirements.txt, and `signoff`, the sign-off command installed on the design machines. signoff's last line is its verdict: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

```
make sim     # builds the sequencer library, then the chain and rin benches at tt
make test    # pytest, then signoff run on every configuration in signoff/ (each bench at tt, ss_cold and ff_hot)
make trim    # trim search at tt: one rin run a code, writes circuits/trim_code.inc and doc/trim_search.csv
make layout  # draws the DTLNA array, build/gds/alcove_array.gds
make plot    # draws doc/array_layout.png from that GDS
```

The layout scripts need the klayout Python module, which the machine's EDA install provides. The drawn array is signed off in its own configuration (signoff/alcove_array.toml); its figures are in doc/blocks/array.rst.

`.ci/run` installs what it needs, builds everything from source, runs `make test` and prints signoff/pending.

Block notes are in doc/blocks, the review of the plan in doc/design_review.rst and the design failures met so far in doc/failures.rst.

## Trim

The code is chosen at typical by `make trim` as the last code before the input current changes sign, less five codes. The search of 2026-12-20 (doc/trim_search.csv, schematic, tt) found the sign change between codes 5 and 6, inside the bank, so the committed code is 0 and the committed and untrimmed R_in at tt are the same, 32.3 MOhm. A guard of four codes (code 1, 48.5 MOhm at tt) left R_in at -131 MOhm at ss_cold; see doc/failures.rst.

| Code | R_in at tt (MOhm, schematic) |
|---|---|
| 0 (untrimmed, committed) | 32.3 |
| 1 | 48.5 |
| 3 | 115 |
| 5 | 468 |
| 6 | -2405 |
| 15 | -79.5 |

## Simulation cost

User CPU time of `signoff sim signoff/alcove.toml BENCH --corner tt` on this machine on 2026-12-20, one ngspice thread a run, including about 2 s of model loading (pdown at ff_hot, its only corner).

| Bench | Simulated time | CPU (s) |
|---|---|---|
| chain | 1.1 ms | 448, so 147 us of chain time a CPU minute |
| rin | 0.39 ms | 341 |
| wake | 0.56 ms | 282 |
| pdown | 40 us | 12 |
| cta1_loop | 40 us and two .ac sweeps | 8.5 |
| bias_start | 60 us, two cases | 53 |
| downconv | 31 us, five cases | 146 |
| drivers | 40 us | 9.3 |
| rin_check | 0.39 ms, a resistor | 2.1 |

The whole `.ci/run` took 12 to 16 minutes on 8 cores (727 s and 925 s in two runs in clean clones on 2026-12-20), of which signoff took most; rin runs six times at tt (the row and five mismatch samples).

## Open items

signoff/pending lists every row that is not met and every part of the specification that is not built yet: the Python model and its rows, the sequencer's testbench and flow, the drawn array and its configuration of kind analog, the four planted faults and the datasheet.
