// Sequencer under test, with its outputs in the co-simulation wrapper's order.

  localparam int OUTPUTS = 14;

  string names [OUTPUTS] = '{"sa", "pa", "ha", "sb", "pb", "hb", "ds", "dp", "rst", "en_a",
                             "ready", "dr", "va", "vb"};

  logic clk = 1'b0;
  logic en = 1'b0;
  logic sa, pa, ha, sb, pb, hb, ds, dp, dr, rst, en_a, ready, va, vb;
  logic [OUTPUTS-1:0] outputs;

  alcove_seq dut (.*);

  assign outputs = {vb, va, dr, ready, en_a, rst, dp, ds, hb, pb, sb, ha, pa, sa};
