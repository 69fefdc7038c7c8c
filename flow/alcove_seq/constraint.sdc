current_design alcove_seq

# CLOCK
create_clock -name clk -period 625 [get_ports clk]
set_clock_uncertainty -setup 1.0 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# DERATE
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# PINS
# CLK and EN come from the MCU, whose edges are taken at 1 ns, inside the
# 1.5 ns that the cell tables cover.
set_input_transition 1.0 [get_ports {clk en}]

# Each phase drives one long-channel inverter of alcove_drivers (about 30 fF
# of gate) and its wire. READY leaves the macro for the MCU and is taken at
# 100 fF of top-level wiring.
set phases [get_ports {sa pa ha sb pb hb ds dp dr rst en_a va vb}]
set_load 0.05 $phases
set_load 0.1 [get_ports ready]

# The drivers and the MCU do not sample the outputs on CLK. Each output must
# settle within 50 ns of its clock edge, a small part of the half cycle
# between phases that share a node, so the outside takes the rest. SA and SB
# load on the falling edge. VA and VB are gates of a falling-edge and a
# rising-edge register, so they are held to 50 ns from either edge.
set settle_ns 50
set rising_outputs [get_ports {pa ha pb hb ds dp dr rst en_a ready}]
set falling_outputs [get_ports {sa sb}]
set plate_outputs [get_ports {va vb}]
set_output_delay -clock clk -max [expr {625 - $settle_ns}] $rising_outputs
set_output_delay -clock clk -min 0 $rising_outputs
set_output_delay -clock clk -clock_fall -max [expr {625 - $settle_ns}] $falling_outputs
set_output_delay -clock clk -clock_fall -min 0 $falling_outputs
set_output_delay -clock clk -max [expr {312.5 - $settle_ns}] $plate_outputs
set_output_delay -clock clk -min 0 $plate_outputs
set_output_delay -clock clk -clock_fall -max [expr {312.5 - $settle_ns}] -add_delay $plate_outputs
set_output_delay -clock clk -clock_fall -min 0 -add_delay $plate_outputs

# ASYNCHRONOUS RESET
# EN has no phase relation to CLK, so removal is not checked. Its release is
# resynchronised by enable_meta and running, and every other register loads
# its own reset value at the first edge after it. The reset must still reach
# every register within the settle budget.
set_input_delay -clock clk 0 [get_ports en]
set_false_path -hold -from [get_ports en]
set_max_delay -ignore_clock_latency -from [get_ports en] $settle_ns
