// Power-up reset test of the sequencer: no output may stay unknown.

`timescale 1ns / 1ps

module alcove_seq_reset_tb;

  localparam realtime PERIOD = 625ns;  // 1.6 MHz
  localparam int RESET_CYCLES = 4;     // EN low with CLK running
  localparam int RUN_CYCLES = 48;      // three frames after the wake-up starts

  // DEVICE UNDER TEST
  // EN is low from time 0 by its initial value, so the sequencer sees no
  // falling edge of EN and its flops are cleared by CLK alone, as at power-up.
  `include "alcove_seq_outputs.svh"

  always #(PERIOD / 2) clk = ~clk;

  // UNKNOWN BITS
  // Each bit is compared on its own, because $isunknown of a concatenation
  // of known bits reads 1 in Icarus 13.
  int checks = 0;
  int unknown = 0;

  function automatic bit unknown_bit(int index);
    return outputs[index] === 1'bx || outputs[index] === 1'bz;
  endfunction

  function automatic int unknown_count();
    int count = 0;

    for (int i = 0; i < OUTPUTS; i++)
      count += unknown_bit(i);
    return count;
  endfunction

  task automatic check(input string when);
    for (int i = 0; i < OUTPUTS; i++) begin
      checks++;
      if (unknown_bit(i)) begin
        unknown++;
        $display("UNKNOWN %s: %s is %b", when, names[i], outputs[i]);
      end
    end
  endtask

  initial begin
    // The test means nothing if the flops already hold values before any
    // clock edge, so it then ends without a figure.
    #1ns;
    if (unknown_count() == 0) begin
      $display("error: every output is known before the first CLK edge");
      $finish(0);
    end

    repeat (RESET_CYCLES) @(posedge clk);
    #(PERIOD / 4);
    check("with EN low");

    en = 1'b1;
    repeat (RUN_CYCLES) @(posedge clk);
    #(PERIOD / 4);
    check("after the wake-up");

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown);
    $finish(0);
  end

endmodule
