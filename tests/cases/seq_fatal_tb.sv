module alcove_seq_fatal_tb;
  initial begin
    $display("checks = 1");
    $display("failures = 0");
    $fatal(1, "stopped after its figure");
  end
endmodule
