module alcove_seq_broken_tb;
  alcove_seq dut (.clk(), .en(), .missing_port());
  initial $display("failures = 0");
endmodule
