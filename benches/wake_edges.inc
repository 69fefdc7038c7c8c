* SEQUENCER WAKE-UP EDGES
* CLK edge Ek of rtl/alcove_seq.sv comes at t_e0 + k t_cycle, which puts E1 at 1 us.
.param t_cycle = 625n
.param t_e0 = 375n
.param t_ramp = 10n ; control edges

.param e_power = 1 ; EN_A and RST rise
.param e_reset_end = 21 ; RST falls
.param e_hold = 27 ; first hold of stage A
.param e_hold_end = 32
.param t_power = {t_e0 + e_power*t_cycle}
.param t_reset_end = {t_e0 + e_reset_end*t_cycle}
.param t_hold = {t_e0 + e_hold*t_cycle}
.param t_hold_end = {t_e0 + e_hold_end*t_cycle}

* STAGE A SAMPLES UNTIL THE MIDDLE OF E24
.param e_sample_end = 24
.param t_sample_end = {t_e0 + (e_sample_end + 0.5)*t_cycle}

* DOWNCONVERTER UP TO THE RELEASE
* Its last parallel phase, clear and series phase before RST falls. The benches keep the
* series phase from E20 on.
.param e_parallel_end = 16
.param e_clear = 18
.param e_clear_end = 19
.param e_series = 20
.param t_parallel_end = {t_e0 + e_parallel_end*t_cycle}
.param t_clear = {t_e0 + e_clear*t_cycle}
.param t_clear_end = {t_e0 + e_clear_end*t_cycle}
.param t_series = {t_e0 + e_series*t_cycle}

* FIRST VALID WINDOW
* The last cycle of the first hold, read 50 ns before it ends.
.param t_window = {t_hold_end - t_cycle}
.param t_read = {t_hold_end - 50n}
.csparam t_window = {t_window}
.csparam t_read = {t_read}
.csparam t_hold_end = {t_hold_end}
