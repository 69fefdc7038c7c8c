// Single-vector wrapper of the sequencer for d_cosim.

`timescale 1ns / 1ps

module alcove_seq_cosim (
  input  logic [1:0]  din,   // {en, clk}
  output logic [13:0] dout   // {vb, va, dr, ready, en_a, rst, dp, ds, hb, pb, sb, ha, pa, sa}
);

  alcove_seq sequencer (
    .clk   (din[0]),
    .en    (din[1]),
    .sa    (dout[0]),
    .pa    (dout[1]),
    .ha    (dout[2]),
    .sb    (dout[3]),
    .pb    (dout[4]),
    .hb    (dout[5]),
    .ds    (dout[6]),
    .dp    (dout[7]),
    .rst   (dout[8]),
    .en_a  (dout[9]),
    .ready (dout[10]),
    .dr    (dout[11]),
    .va    (dout[12]),
    .vb    (dout[13])
  );

endmodule
