// Prints the wake-up outputs of the sequencer after every CLK rise from E0.

`timescale 1ns / 1ps

module alcove_seq_wake_edges_tb;

  localparam realtime PERIOD = 625ns;
  localparam int LAST_EDGE = 60;

  logic clk = 1'b0;
  logic en = 1'b0;
  logic sa, pa, ha, sb, pb, hb, ds, dp, dr, rst, en_a, ready, va, vb;

  alcove_seq dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // EN rises a quarter cycle before E0, and every output is read a quarter
  // cycle after its edge, once the registers have loaded.
  initial begin
    repeat (3) @(posedge clk);
    #(PERIOD / 4) en = 1'b1;
    for (int edge_index = 0; edge_index <= LAST_EDGE; edge_index++) begin
      @(posedge clk);
      #(PERIOD / 4);
      $display("E%0d en_a=%b rst=%b ha=%b sa=%b ds=%b dp=%b dr=%b", edge_index, en_a, rst, ha, sa, ds,
               dp, dr);
    end
    $display("edges = %0d", LAST_EDGE + 1);
    $finish(0);
  end

endmodule
