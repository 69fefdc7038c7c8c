// Self-checking testbench of the phase and wake-up sequencer.

`timescale 1ns / 1ps

module alcove_seq_tb;

  localparam realtime PERIOD = 625ns;  // 1.6 MHz
  localparam real SETTLING_US = 70.3;  // slowest EN to output within 1%: wake bench, ss_cold, extracted array

  // DEVICE UNDER TEST
  `include "alcove_seq_outputs.svh"

  // OUTPUTS
  // Index order of the co-simulation wrapper's output vector
  localparam int SA = 0, PA = 1, HA = 2, SB = 3, PB = 4, HB = 5, DS = 6, DP = 7;
  localparam int RST = 8, EN_A = 9, READY = 10, DR = 11, VA = 12, VB = 13;
  localparam logic [OUTPUTS-1:0] FALLING = (1 << SA) | (1 << SB);  // loaded at the falling edge
  localparam logic [OUTPUTS-1:0] PLATES = (1 << VA) | (1 << VB);    // set at the falling edge, cleared at the rising

  // FRAME TABLE
  // Bit n is set where the phase is high in cycle n of the frame. The cycle
  // that starts at CLK edge Ek is cycle (k - 1) mod 16. SA and SB are high
  // from the falling edge in their cycle to the falling edge in the next, and
  // VA and VB from the falling edge in their cycle to the next rising edge.
  localparam logic [15:0] SAMPLE_A_CYCLES    = 16'b0000_0000_0111_1111;  // middle of 0 to middle of 7
  localparam logic [15:0] PRECHARGE_A_CYCLES = 16'b0000_0001_0000_0000;  // 8
  localparam logic [15:0] HOLD_A_CYCLES      = 16'b0111_1100_0000_0000;  // 10 to 14
  localparam logic [15:0] SAMPLE_B_CYCLES    = 16'b0111_1111_0000_0000;  // middle of 8 to middle of 15
  localparam logic [15:0] PRECHARGE_B_CYCLES = 16'b0000_0000_0000_0001;  // 0
  localparam logic [15:0] HOLD_B_CYCLES      = 16'b0000_0000_0111_1100;  // 2 to 6
  localparam logic [15:0] SERIES_CYCLES      = 16'b0001_1000_0001_1000;  // 3, 4, 11, 12
  localparam logic [15:0] PARALLEL_CYCLES    = 16'b0100_0000_0100_0000;  // 6, 14
  localparam logic [15:0] CLEAR_CYCLES       = 16'b0000_0010_0000_0010;  // 1, 9
  localparam logic [15:0] PLATES_A_CYCLES    = 16'b1000_0000_0000_0000;  // second half of 15
  localparam logic [15:0] PLATES_B_CYCLES    = 16'b0000_0000_1000_0000;  // second half of 7

  // WAKE-UP EDGES
  // E0 is the first CLK rise with EN high. The rising-edge outputs load from
  // E1, and SA and SB from the falling edge after E0. Stage B samples on
  // into its own sampling cycles, so it is high without a break until the
  // falling edge after E32, and stage A until the one after E24.
  localparam int RESET_END    = 21;   // bias and CTA1 reset from E1
  localparam int SAMPLE_A_END = 24;   // both stages sample from the falling edge after E0
  localparam int SAMPLE_B_END = 26;
  localparam int PHASES_FROM  = 25;   // precharge, hold and bottom plates follow the table
  localparam int PRECHARGE_AT = 25;   // first precharge (stage A)
  localparam int HOLD_AT      = 27;   // first hold (stage A)
  localparam int READY_AT     = 131;

  // PHASES THAT SHARE A NODE
  // CTA1's reset and the downconverter's series phase also meet at OUTP and
  // OUTN, and they do overlap during the wake-up. That is allowed, because
  // the series string only loads the reset outputs and is cleared before
  // its next series phase.
  localparam int PAIRS = 21;
  int    pair_first  [PAIRS];
  int    pair_second [PAIRS];
  string pair_node   [PAIRS];

  task automatic add_pair(int index, int first, int second, string node);
    pair_first[index]  = first;
    pair_second[index] = second;
    pair_node[index]   = node;
  endtask

  initial begin
    add_pair(0, SA, PA, "stage A bottom plates b2, b3");
    add_pair(1, SA, HA, "stage A plates");
    add_pair(2, SA, VA, "stage A bottom plates");
    add_pair(3, PA, HA, "stage A bottom plates b2, b3");
    add_pair(4, PA, VA, "stage A bottom plates b2, b3");
    add_pair(5, HA, VA, "stage A bottom plates");
    add_pair(6, SB, PB, "stage B bottom plates b2, b3");
    add_pair(7, SB, HB, "stage B plates");
    add_pair(8, SB, VB, "stage B bottom plates");
    add_pair(9, PB, HB, "stage B bottom plates b2, b3");
    add_pair(10, PB, VB, "stage B bottom plates b2, b3");
    add_pair(11, HB, VB, "stage B bottom plates");
    add_pair(12, HA, HB, "DTLNA outputs XP, XN");
    add_pair(13, PA, PB, "precharge nodes pc2, pc3");
    add_pair(14, PA, DP, "precharge nodes pc2, pc3");
    add_pair(15, PB, DP, "precharge nodes pc2, pc3");
    add_pair(16, DS, DP, "downconverter capacitors");
    add_pair(17, DS, DR, "downconverter capacitors");
    add_pair(18, DP, DR, "downconverter capacitors");
    add_pair(19, RST, HA, "CTA1 inputs XP, XN");
    add_pair(20, RST, HB, "CTA1 inputs XP, XN");
  end

  // REFERENCE STATE
  // edge_number is k of the last rising edge Ek, plate_edge is k of the
  // cycle in which the last falling edge fell, and both are -1 while EN is
  // low and until E0.
  int      failures = 0;
  int      checks = 0;
  bit      checking = 1'b0;
  int      edge_number = -1;
  int      plate_edge = -1;
  realtime rise_time = -1.0;
  realtime fall_time = -1.0;
  realtime enable_low_time = -1.0;
  realtime enable_high_time = -1.0;
  bit      overlapping [PAIRS];

  task automatic fail(input string message);
    failures++;
    $display("FAIL %0.1f ns E%0d: %s", $realtime, edge_number, message);
  endtask

  function automatic logic table_bit(logic [15:0] cycles, int k);
    return cycles[(k - 1) % 16];
  endfunction

  function automatic logic [OUTPUTS-1:0] expected_outputs(int k, int j);
    logic [OUTPUTS-1:0] value = '0;

    if (j >= 0) begin
      value[SA] = (j < SAMPLE_A_END) ? 1'b1 : table_bit(SAMPLE_A_CYCLES, j);
      value[SB] = (j < SAMPLE_B_END) ? 1'b1 : table_bit(SAMPLE_B_CYCLES, j);
    end
    if (k >= 1) begin
      value[PA]    = (k >= PHASES_FROM) && table_bit(PRECHARGE_A_CYCLES, k);
      value[HA]    = (k >= PHASES_FROM) && table_bit(HOLD_A_CYCLES, k);
      value[PB]    = (k >= PHASES_FROM) && table_bit(PRECHARGE_B_CYCLES, k);
      value[HB]    = (k >= PHASES_FROM) && table_bit(HOLD_B_CYCLES, k);
      value[DS]    = table_bit(SERIES_CYCLES, k);
      value[DP]    = table_bit(PARALLEL_CYCLES, k);
      value[DR]    = table_bit(CLEAR_CYCLES, k);
      value[RST]   = (k < RESET_END);
      value[EN_A]  = 1'b1;
      value[READY] = (k >= READY_AT);
    end
    if (j >= PHASES_FROM && j == k) begin
      value[VA] = table_bit(PLATES_A_CYCLES, j);
      value[VB] = table_bit(PLATES_B_CYCLES, j);
    end
    return value;
  endfunction

  // CLOCK
  // The reference state moves before the edge reaches the sequencer.
  initial begin
    forever begin
      #(PERIOD / 2);
      rise_time = $realtime;
      if (en)
        edge_number = (edge_number < 0) ? 0 : edge_number + 1;
      clk = 1'b1;

      #(PERIOD / 2);
      fall_time = $realtime;
      plate_edge = en ? edge_number : -1;
      clk = 1'b0;
    end
  end

  // FRAME TABLE CHECK
  task automatic check_outputs();
    logic [OUTPUTS-1:0] expected = expected_outputs(edge_number, plate_edge);

    if (!checking)
      return;
    for (int i = 0; i < OUTPUTS; i++) begin
      checks++;
      if (outputs[i] !== expected[i])
        fail($sformatf("%s is %b, expected %b (EN %b)", names[i], outputs[i], expected[i], en));
    end
  endtask

  always @(posedge clk) begin
    #(PERIOD / 4);
    check_outputs();
  end

  always @(negedge clk) begin
    #(PERIOD / 4);
    check_outputs();
  end

  // OUTPUT EDGES
  // Every output is registered or a gate of two registers, so any change
  // away from its own clock edges or the fall of EN is a glitch or a wrong clock.
  always @(outputs & ~(FALLING | PLATES)) begin
    if (checking) begin
      checks++;
      if ($realtime != rise_time && $realtime != enable_low_time)
        fail("a rising-edge output changed away from a rising edge and the fall of EN");
    end
  end

  always @(outputs & FALLING) begin
    if (checking) begin
      checks++;
      if ($realtime != fall_time && $realtime != enable_low_time)
        fail("SA or SB changed away from a falling edge and the fall of EN");
    end
  end

  always @(outputs & PLATES) begin
    if (checking) begin
      checks++;
      if ($realtime != fall_time && $realtime != rise_time && $realtime != enable_low_time)
        fail("VA or VB changed away from a clock edge and the fall of EN");
    end
  end

  // OVERLAP CHECK
  // Each overlap of a pair counts once, 1 ps after the outputs change.
  bit both;

  always @(outputs) begin
    #1ps;
    for (int p = 0; p < PAIRS; p++) begin
      both = (outputs[pair_first[p]] === 1'b1) && (outputs[pair_second[p]] === 1'b1);
      if (checking) begin
        checks++;
        if (both && !overlapping[p])
          fail($sformatf("%s and %s overlap on %s", names[pair_first[p]], names[pair_second[p]],
                         pair_node[p]));
      end
      overlapping[p] = both;
    end
  end

  // WAKE ORDER AND READY
  // Edge numbers of each wake-up's events, -1 until seen
  localparam int EVENTS = 6;
  localparam int EN_A_RISE = 0, RESET_RISE = 1, RESET_FALL = 2, FIRST_PRECHARGE = 3;
  localparam int FIRST_HOLD = 4, READY_RISE = 5;

  string event_names [EVENTS] = '{"en_a rise", "rst rise", "rst fall", "first precharge",
                                  "first hold", "READY rise"};
  int    event_edges [EVENTS] = '{1, 1, RESET_END, PRECHARGE_AT, HOLD_AT, READY_AT};
  int    seen [EVENTS];
  logic [OUTPUTS-1:0] previous;

  task automatic start_wake();
    foreach (seen[i])
      seen[i] = -1;
    previous = '0;
  endtask

  task automatic note(int index, bit happened);
    if (happened && seen[index] < 0)
      seen[index] = edge_number;
  endtask

  always @(posedge clk) begin
    #1ps;
    if (en && edge_number >= 0) begin
      note(EN_A_RISE, en_a && !previous[EN_A]);
      note(RESET_RISE, rst && !previous[RST]);
      note(RESET_FALL, !rst && previous[RST]);
      note(FIRST_PRECHARGE, pa || pb);
      note(FIRST_HOLD, ha || hb);
      note(READY_RISE, ready && !previous[READY]);
      previous = outputs;
    end
  end

  always @(posedge ready) begin
    checks++;
    if ($realtime - enable_high_time < SETTLING_US * 1us)
      fail($sformatf("READY rose %0.2f us after EN, before the output settles at %0.1f us",
                     ($realtime - enable_high_time) / 1us, SETTLING_US));
  end

  // Each event is due at its edge. One due after the last edge reached must
  // not have happened, and every event that did must follow the one above it.
  function automatic string edge_name(int k);
    if (k < 0)
      return "none";
    return $sformatf("E%0d", k);
  endfunction

  task automatic check_wake(int last_edge);
    int due;

    for (int i = 0; i < EVENTS; i++) begin
      due = (event_edges[i] <= last_edge) ? event_edges[i] : -1;
      checks++;
      if (seen[i] != due)
        fail($sformatf("wake-up: %s at %s, expected %s", event_names[i],
                       edge_name(seen[i]), edge_name(due)));
      if (i > 0 && seen[i] >= 0) begin
        checks++;
        if (seen[i - 1] < 0 || seen[i] < seen[i - 1])
          fail($sformatf("wake-up: %s at E%0d comes before %s", event_names[i], seen[i],
                         event_names[i - 1]));
      end
    end
  endtask

  // STIMULUS
  // EN moves at an offset from a rising edge, away from every clock edge
  // and every check.
  task automatic wait_edges(int count, realtime offset);
    repeat (count) @(posedge clk);
    #(offset);
  endtask

  task automatic enable_rise();
    enable_high_time = $realtime;
    start_wake();
    en = 1'b1;
  endtask

  task automatic enable_fall();
    check_wake(edge_number);
    enable_low_time = $realtime;
    edge_number = -1;
    plate_edge = -1;
    en = 1'b0;
  endtask

  // outputs clear at once when EN falls
  always @(negedge en) begin
    #1ns;
    check_outputs();
  end

  initial begin
    // power-up with EN low, then a first wake-up past the counter's saturation
    wait_edges(4, 100ns);
    checking = 1'b1;
    wait_edges(4, 100ns);
    enable_rise();
    wait_edges(300, 0ns);

    // EN low during stage A's hold, mid-frame
    do
      @(posedge clk);
    while ((edge_number - 1) % 16 != 12);
    #100ns;
    enable_fall();
    wait_edges(5, 100ns);
    enable_rise();

    // EN low in the middle of the wake-up, before READY
    wait_edges(60, 100ns);
    enable_fall();
    wait_edges(3, 100ns);
    enable_rise();

    // EN low for 200 ns across a falling edge
    wait_edges(140, 250ns);
    enable_fall();
    #200ns;
    enable_rise();

    // EN low for 300 ns across a rising edge
    wait_edges(150, 500ns);
    enable_fall();
    #300ns;
    enable_rise();

    wait_edges(160, 100ns);
    check_wake(edge_number);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
