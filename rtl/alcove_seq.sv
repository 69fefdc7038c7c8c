// Phase and wake-up sequencer of the alcove front end.

`timescale 1ns / 1ps

module alcove_seq (
  input  logic clk,     // 1.6 MHz
  input  logic en,      // low resets every flop
  output logic sa,      // stage A sample
  output logic pa,      // stage A precharge
  output logic ha,      // stage A hold
  output logic sb,      // stage B sample
  output logic pb,      // stage B precharge
  output logic hb,      // stage B hold
  output logic ds,      // downconverter series
  output logic dp,      // downconverter parallel
  output logic dr,      // downconverter reset
  output logic rst,     // CTA1 reset
  output logic en_a,    // bias and CTA1 power
  output logic ready,
  output logic va,      // stage A bottom plates to VCM
  output logic vb       // stage B bottom plates to VCM
);

  // WAKE-UP CYCLES
  // The bias is within 5% 11.9 us after EN at ss_cold, so the CTA1 reset ends
  // at cycle 19. HOLD_LAST must sit just before a precharge cycle (7 modulo 16).
  localparam logic [7:0] SAMPLE_A_LAST = 8'd22;
  localparam logic [7:0] HOLD_LAST     = 8'd23;
  localparam logic [7:0] SAMPLE_B_LAST = 8'd24;
  localparam logic [7:0] RESET_LAST    = 8'd19;
  localparam logic [7:0] READY_FIRST   = 8'd130;
  localparam logic [7:0] COUNT_MAX     = 8'd255;

  // ENABLE SYNCHRONISER
  logic enable_meta, running;

  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      enable_meta <= 1'b0;
      running     <= 1'b0;
    end else begin
      enable_meta <= 1'b1;
      running     <= enable_meta;
    end
  end

  // CYCLE AND FRAME COUNTERS
  // The counters and the phase outputs load the same edge, so every output
  // register is decoded from the cycle that starts at that edge.
  logic [7:0] cycle, next_cycle;
  logic [3:0] frame, next_frame;

  always_comb begin
    if (!running) begin
      next_cycle = 8'd0;
      next_frame = 4'd0;
    end else begin
      next_cycle = (cycle == COUNT_MAX) ? cycle : cycle + 8'd1;
      next_frame = frame + 4'd1;
    end
  end

  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      cycle <= 8'd0;
      frame <= 4'd0;
    end else begin
      cycle <= next_cycle;
      frame <= next_frame;
    end
  end

  // PHASE DECODE
  logic waking;
  logic precharge_a, hold_a, precharge_b, hold_b;
  logic series, parallel, clear, reset_cta, settled;

  always_comb begin
    waking = (next_cycle <= HOLD_LAST);

    precharge_a = (next_frame == 4'd8);
    hold_a      = (next_frame >= 4'd10) && (next_frame <= 4'd14);
    precharge_b = (next_frame == 4'd0);
    hold_b      = (next_frame >= 4'd2) && (next_frame <= 4'd6);
    series      = (next_frame == 4'd3) || (next_frame == 4'd4) ||
                  (next_frame == 4'd11) || (next_frame == 4'd12);
    parallel    = (next_frame == 4'd6) || (next_frame == 4'd14);
    clear       = (next_frame == 4'd1) || (next_frame == 4'd9);

    // both stages sample through the bias wait and the CTA1 reset
    if (waking) begin
      precharge_a = 1'b0;
      hold_a      = 1'b0;
      precharge_b = 1'b0;
      hold_b      = 1'b0;
    end

    reset_cta = (next_cycle <= RESET_LAST);
    settled   = (next_cycle >= READY_FIRST);
  end

  // OUTPUT REGISTERS
  logic idle_a, idle_b;    // last idle cycle before each stage samples

  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      {pa, ha, pb, hb, ds, dp, dr, rst, en_a, ready, idle_a, idle_b} <= '0;
    end else if (!enable_meta) begin
      {pa, ha, pb, hb, ds, dp, dr, rst, en_a, ready, idle_a, idle_b} <= '0;
    end else begin
      idle_a <= running && !waking && (next_frame == 4'd15);
      idle_b <= running && !waking && (next_frame == 4'd7);
      pa    <= precharge_a;
      ha    <= hold_a;
      pb    <= precharge_b;
      hb    <= hold_b;
      ds    <= series;
      dp    <= parallel;
      dr    <= clear;
      rst   <= reset_cta;
      en_a  <= 1'b1;
      ready <= settled;
    end
  end

  // SAMPLING AND BOTTOM PLATES TO VCM
  // Sampling runs from the middle of cycle 0 to the middle of cycle 7 (stage
  // A) and from 8 to 15 (stage B), so the 100 kOhm source has seven cycles to
  // settle the stage. The plates go to VCM in the second half of the cycle
  // before (15 and 7): set on the falling edge, cleared by the idle flag at
  // the next rising edge. Every pair that shares a node keeps half a cycle.
  logic plates_a, plates_b;

  always_ff @(negedge clk or negedge en) begin
    if (!en) begin
      {sa, sb, plates_a, plates_b} <= '0;
    end else begin
      sa <= enable_meta && ((cycle <= HOLD_LAST) ? (cycle <= SAMPLE_A_LAST) : (frame <= 4'd6));
      sb <= enable_meta && ((cycle <= SAMPLE_B_LAST) || ((frame >= 4'd8) && (frame <= 4'd14)));
      plates_a <= running && (cycle > HOLD_LAST) && (frame == 4'd15);
      plates_b <= running && (cycle > HOLD_LAST) && (frame == 4'd7);
    end
  end

  assign va = plates_a && idle_a;
  assign vb = plates_b && idle_b;

endmodule
