// Identifier correlator testbench
`timescale 1ns / 1ps

module tb_correlator;

  localparam real CLOCK_PERIOD = 30517.578;
  localparam real HALF_BIT = 125000.0;
  localparam real US = 1000.0;
  localparam real IDLE_BEFORE = 1000.0 * US;
  localparam real IDLE_AFTER = 1500.0 * US;
  localparam real WAKE_WINDOW = 1000.0 * US;
  localparam int MAX_HALVES = 256;

  localparam logic [15:0] BASE_ID = 16'hB4C6;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic rdy = 1'b0;
  logic din = 1'b0;
  logic [15:0] id = BASE_ID;
  logic wake, bit_out, bit_valid;

  int passed = 0;
  int failed = 0;
  int wake_rises, bits_seen;
  real wake_time;

  logic half[0:MAX_HALVES-1];
  int half_count;

  hw_logic dut (
      .CLK      (clk),
      .RST_N    (rst_n),
      .RDY      (rdy),
      .DIN      (din),
      .ID       (id),
      .WAKE     (wake),
      .BIT      (bit_out),
      .BIT_VALID(bit_valid)
  );

  // Correlator alone, for a sync while the decoder stays synced
  // The decoder reads the sync's rise as a code violation whenever it is
  // synced, so a sync inside a frame never reaches the correlator through
  // hw_logic. This instance is driven directly to show the restart.
  logic unit_rst_n = 1'b0;
  logic unit_synced = 1'b0;
  logic unit_sync_found = 1'b0;
  logic unit_bit = 1'b0;
  logic unit_valid = 1'b0;
  logic unit_wake;

  hw_correlator unit (
      .CLK       (clk),
      .RST_N     (unit_rst_n),
      .RDY       (1'b1),
      .SYNCED    (unit_synced),
      .SYNC_FOUND(unit_sync_found),
      .BIT       (unit_bit),
      .BIT_VALID (unit_valid),
      .ID        (id),
      .WAKE      (unit_wake)
  );

  always #(CLOCK_PERIOD / 2.0) clk = ~clk;

  // Watch WAKE and the decoded bits
  always @(posedge wake) begin
    wake_rises++;
    wake_time = $realtime;
  end

  always @(posedge clk) begin
    if (bit_valid) bits_seen++;
  end

  task automatic wait_until(input real when);
    if (when > $realtime) #(when - $realtime);
  endtask

  // Build the half-bit pattern
  // A 1 is carrier off then on, a 0 is on then off. The frame header is the
  // preamble 0101 and the sync of 3 half-bits off then 3 on.
  task automatic clear_halves();
    half_count = 0;
  endtask

  task automatic add_half(input logic level);
    if (half_count >= MAX_HALVES) $fatal(1, "too many half-bits in one pattern");
    half[half_count] = level;
    half_count++;
  endtask

  task automatic add_bits(input logic [31:0] value, input int length);
    for (int i = length - 1; i >= 0; i--) begin
      add_half(~value[i]);
      add_half(value[i]);
    end
  endtask

  task automatic add_preamble();
    add_bits(32'b0101, 4);
  endtask

  task automatic add_sync();
    for (int i = 0; i < 6; i++) add_half(i >= 3);
  endtask

  task automatic add_frame(input logic [31:0] payload, input int length);
    add_preamble();
    add_sync();
    add_bits(payload, length);
  endtask

  // Drive the pattern from a start time
  // Carrier-on runs are lengthened by the distortion and off runs shortened
  // by it, as the tank's ring-up and ring-down do. The carrier is off after
  // the last half-bit, and pattern_end is the end of that half-bit.
  task automatic drive(input real start, input real distortion, output real pattern_end);
    logic level, next;
    real edge_time;
    level = 1'b0;
    for (int i = 0; i <= half_count; i++) begin
      next = (i < half_count) ? half[i] : 1'b0;
      if (next != level) begin
        edge_time = start + i * HALF_BIT + (next ? -distortion / 2.0 : distortion / 2.0);
        wait_until(edge_time);
        din = next;
        level = next;
      end
    end
    pattern_end = start + half_count * HALF_BIT;
  endtask

  // Send the pattern a phase after a rising clock edge
  task automatic send(input real phase, input real distortion, output real pattern_end);
    @(posedge clk);
    drive($realtime + 100.0 * US + phase, distortion, pattern_end);
  endtask

  // Reset, set the identifier and raise RDY
  task automatic start_case(input logic [15:0] identifier);
    rst_n = 1'b0;
    rdy = 1'b0;
    din = 1'b0;
    id = identifier;
    #(3.0 * CLOCK_PERIOD);
    rst_n = 1'b1;
    #(2.0 * CLOCK_PERIOD);
    rdy = 1'b1;
    wake_rises = 0;
    bits_seen = 0;
    wake_time = 0.0;
    #(IDLE_BEFORE);
  endtask

  // Judge one case
  // An expected WAKE must rise once, after the end of the last frame and
  // within WAKE_WINDOW of it. An unexpected one must never rise.
  task automatic finish_case(input string name, input string what, input logic expected,
                             input real frame_end);
    logic ok;
    wait_until(frame_end + IDLE_AFTER);
    if (expected)
      ok = wake === 1'b1 && wake_rises == 1 && wake_time > frame_end
          && wake_time < frame_end + WAKE_WINDOW;
    else ok = wake === 1'b0 && wake_rises == 0;

    if (ok) begin
      passed++;
      $display("  pass %s (%s): wake %b, expected %b, %0d bits", name, what, wake, expected,
               bits_seen);
    end else begin
      failed++;
      if (wake_rises == 0)
        $display("  FAIL %s (%s): wake %b, expected %b, no rise, %0d bits", name, what, wake,
                 expected, bits_seen);
      else
        $display("  FAIL %s (%s): wake %b, expected %b, %0d rises, last %0.1f us after the frame end, %0d bits",
                 name, what, wake, expected, wake_rises, (wake_time - frame_end) / US, bits_seen);
    end
  endtask

  // Send one frame and judge WAKE
  task automatic frame_case(input string name, input string what, input logic [15:0] identifier,
                            input logic [31:0] payload, input int length, input real phase,
                            input real distortion, input logic expected);
    real frame_end;
    start_case(identifier);
    clear_halves();
    add_frame(payload, length);
    send(phase, distortion, frame_end);
    finish_case(name, what, expected, frame_end);
  endtask

  // Pulse BIT_VALID on the unit correlator, with SYNC_FOUND if asked
  task automatic unit_bit_pulse(input logic value, input logic sync);
    @(negedge clk);
    unit_bit = value;
    unit_valid = 1'b1;
    unit_sync_found = sync;
    @(negedge clk);
    unit_valid = 1'b0;
    unit_sync_found = 1'b0;
    repeat (7) @(negedge clk);
  endtask

  // Send stray bits, a sync and the identifier with SYNCED held high
  // With late set, the first identifier bit comes with SYNC_FOUND, as the
  // decoder gives it when a 0 follows the sync.
  task automatic unit_case(input string name, input logic [15:0] identifier, input int stray,
                           input logic late);
    logic ok;
    id = identifier;
    unit_rst_n = 1'b0;
    unit_synced = 1'b0;
    repeat (2) @(negedge clk);
    unit_rst_n = 1'b1;
    unit_synced = 1'b1;
    for (int i = 0; i < stray; i++) unit_bit_pulse(i[0], 1'b0);
    if (!late) begin
      @(negedge clk);
      unit_sync_found = 1'b1;
      @(negedge clk);
      unit_sync_found = 1'b0;
      repeat (4) @(negedge clk);
    end
    for (int i = 15; i >= 0; i--) unit_bit_pulse(identifier[i], late && i == 15);
    repeat (20) @(negedge clk);
    ok = unit_wake === 1'b1;
    unit_synced = 1'b0;
    if (ok) begin
      passed++;
      $display("  pass %s (sync after %0d stray bits, SYNCED held): wake %b", name, stray,
               unit_wake);
    end else begin
      failed++;
      $display("  FAIL %s (sync after %0d stray bits, SYNCED held): wake %b", name, stray,
               unit_wake);
    end
  endtask

  logic [15:0] leads[0:3];
  real distortions[0:4];
  real gaps[0:2];
  real frame_end, first_end, rdy_drop;
  string name;

  initial begin
    leads = '{16'h3A6C, 16'h6C3A, 16'hA5C3, 16'hC35A};
    distortions = '{0.0, -35.0 * US, 35.0 * US, -70.0 * US, 70.0 * US};
    gaps = '{600.0 * US, 2000.0 * US, 5000.0 * US};

    // Right identifier with each leading bit pair
    $display("right identifier, leading pairs 00 01 10 11, 5 distortions, 4 clock phases");
    for (int k = 0; k < 5; k++) begin
      for (int p = 0; p < 4; p++) begin
        foreach (leads[i]) begin
          name = $sformatf("right_%h_d%0.0f_p%0d", leads[i], distortions[k] / US, p);
          frame_case(name, "right identifier", leads[i], {16'd0, leads[i]}, 16,
                     p * CLOCK_PERIOD / 4.0, distortions[k], 1'b1);
        end
      end
    end

    // Every identifier one bit off
    $display("identifier one bit off, d 0 and +-35 us");
    for (int k = 0; k < 3; k++) begin
      for (int b = 0; b < 16; b++) begin
        name = $sformatf("off_bit%0d_d%0.0f", b, distortions[k] / US);
        frame_case(name, "payload one bit off", BASE_ID, {16'd0, BASE_ID ^ (16'd1 << b)}, 16,
                   0.3 * CLOCK_PERIOD, distortions[k], 1'b0);
      end
    end

    // Identifiers that overlap the preamble
    $display("identifiers that overlap the preamble");
    frame_case("preamble_head12", "identifier 0101 then the 12 payload bits", 16'h5B4C,
               32'h0B4C, 12, 0.0, 0.0, 1'b0);
    frame_case("preamble_head16", "identifier 0101 then the first 12 of 16 payload bits",
               16'h5B4C, 32'hB4C9, 16, 0.0, 0.0, 1'b0);
    frame_case("preamble_tail", "identifier 0x0005, the preamble after zeros", 16'h0005,
               {16'd0, BASE_ID}, 16, 0.0, 0.0, 1'b0);
    frame_case("preamble_tail_right", "identifier 0x0005 sent as payload", 16'h0005, 32'h0005,
               16, 0.0, 0.0, 1'b1);
    frame_case("preamble_repeat12", "identifier 0x5555, 12 payload bits 0x555", 16'h5555,
               32'h0555, 12, 0.0, 0.0, 1'b0);
    frame_case("preamble_repeat_right", "identifier 0x5555 sent as payload", 16'h5555, 32'h5555,
               16, 0.0, 0.0, 1'b1);

    // Identifiers that overlap the sync
    $display("identifiers that overlap the sync");
    start_case(BASE_ID);
    clear_halves();
    add_preamble();
    add_bits({16'd0, BASE_ID}, 16);
    send(0.0, 0.0, frame_end);
    finish_case("sync_missing", "preamble then the identifier, no sync", 1'b0, frame_end);

    start_case(BASE_ID);
    clear_halves();
    add_frame({24'd0, BASE_ID[15:8]}, 8);
    add_frame({24'd0, BASE_ID[7:0]}, 8);
    send(0.0, 0.0, frame_end);
    finish_case("sync_split", "8 identifier bits, a new header, the other 8", 1'b0, frame_end);

    start_case(BASE_ID);
    clear_halves();
    add_frame({22'd0, BASE_ID[15:6]}, 10);
    add_frame({16'd0, BASE_ID}, 16);
    send(0.0, 0.0, frame_end);
    finish_case("sync_restart", "10 identifier bits, then a whole frame at once", 1'b1,
                frame_end);

    start_case(BASE_ID);
    clear_halves();
    add_frame({16'd0, BASE_ID}, 16);
    add_frame({16'd0, BASE_ID}, 16);
    send(0.0, 0.0, frame_end);
    finish_case("sync_repeat", "two right frames back to back", 1'b1, frame_end);

    unit_case("unit_restart", BASE_ID, 10, 1'b0);
    unit_case("unit_restart_late", 16'h3A6C, 10, 1'b1);
    unit_case("unit_restart_after16", BASE_ID, 16, 1'b0);

    // Frames with 15 and 17 payload bits
    $display("frames with 15 and 17 payload bits");
    frame_case("length15_head", "first 15 identifier bits", BASE_ID, {17'd0, BASE_ID[15:1]}, 15,
               0.0, 0.0, 1'b0);
    frame_case("length15_tail", "last 15 identifier bits", BASE_ID, {17'd0, BASE_ID[14:0]}, 15,
               0.0, 0.0, 1'b0);
    frame_case("length17_after0", "identifier then a 0", BASE_ID, {15'd0, BASE_ID, 1'b0}, 17,
               0.0, 0.0, 1'b0);
    frame_case("length17_after1", "identifier then a 1", BASE_ID, {15'd0, BASE_ID, 1'b1}, 17,
               0.0, 0.0, 1'b0);
    frame_case("length17_before0", "a 0 then the identifier", BASE_ID, {16'd0, 1'b0, BASE_ID},
               17, 0.0, 0.0, 1'b0);
    frame_case("length17_before1", "a 1 then the identifier", BASE_ID, {16'd0, 1'b1, BASE_ID},
               17, 0.0, 0.0, 1'b0);
    frame_case("length17_d70", "identifier then a 0, d 70 us", BASE_ID, {15'd0, BASE_ID, 1'b0},
               17, 0.5 * CLOCK_PERIOD, 70.0 * US, 1'b0);
    frame_case("length17_dm70", "identifier then a 1, d -70 us", BASE_ID,
               {15'd0, BASE_ID, 1'b1}, 17, 0.5 * CLOCK_PERIOD, -70.0 * US, 1'b0);

    // A code violation right after the 16th bit
    // The identifier ends in a 0, so the carrier is off in the last half-bit.
    // A 50 us pulse at the end of the frame passes the glitch filter, and its
    // fall comes too soon after the last mid-bit fall to fit the grid.
    $display("a code violation after 16 payload bits");
    start_case(BASE_ID);
    clear_halves();
    add_frame({16'd0, BASE_ID}, 16);
    send(0.0, 0.0, frame_end);
    wait_until(frame_end);
    din = 1'b1;
    #(50.0 * US);
    din = 1'b0;
    finish_case("violation_after16", "right identifier, then a violation", 1'b0, frame_end);

    // Frames cut off mid-payload
    $display("frames cut off mid-payload");
    start_case(BASE_ID);
    clear_halves();
    add_frame({23'd0, BASE_ID[15:7]}, 9);
    add_half(~BASE_ID[6]);
    send(0.0, 0.0, frame_end);
    finish_case("cut_9", "cut after 9.5 identifier bits", 1'b0, frame_end);

    start_case(BASE_ID);
    clear_halves();
    add_frame({20'd0, BASE_ID[15:4]}, 12);
    send(0.0, 0.0, frame_end);
    finish_case("cut_12", "cut after 12 identifier bits", 1'b0, frame_end);

    // Two frames with an idle gap, the wrong one first
    $display("a wrong frame, an idle gap, the right frame");
    for (int k = 0; k < 3; k++) begin
      foreach (gaps[g]) begin
        start_case(BASE_ID);
        clear_halves();
        add_frame({16'd0, BASE_ID ^ 16'h0100}, 16);
        send(0.0, distortions[k], first_end);
        wait_until(first_end + gaps[g]);
        clear_halves();
        add_frame({16'd0, BASE_ID}, 16);
        drive($realtime, distortions[k], frame_end);
        name = $sformatf("gap%0.0f_d%0.0f", gaps[g] / US, distortions[k] / US);
        finish_case(name, "wrong frame, idle gap, right frame", 1'b1, frame_end);
      end
    end

    // RDY low in the middle of the payload
    $display("RDY low mid-frame");
    start_case(BASE_ID);
    clear_halves();
    add_frame({16'd0, BASE_ID}, 16);
    fork
      send(0.0, 0.0, frame_end);
      begin
        @(posedge clk);
        rdy_drop = $realtime + 100.0 * US + (14 + 16) * HALF_BIT + 60.0 * US;
        wait_until(rdy_drop);
        rdy = 1'b0;
        #(200.0 * US);
        rdy = 1'b1;
      end
    join
    finish_case("rdy_low_payload", "RDY low for 200 us after 8 payload bits", 1'b0, frame_end);

    clear_halves();
    add_frame({16'd0, BASE_ID}, 16);
    wake_rises = 0;
    send(0.0, 0.0, frame_end);
    finish_case("rdy_low_then_right", "the right frame after the one cut by RDY", 1'b1,
                frame_end);

    // WAKE holds until reset
    $display("WAKE held until RST_N");
    start_case(BASE_ID);
    clear_halves();
    add_frame({16'd0, BASE_ID}, 16);
    send(0.0, 0.0, frame_end);
    finish_case("held_right", "the right frame", 1'b1, frame_end);
    clear_halves();
    add_frame({16'd0, ~BASE_ID}, 16);
    send(0.0, 0.0, frame_end);
    rdy = 1'b0;
    #(1000.0 * US);
    rdy = 1'b1;
    wait_until(frame_end + IDLE_AFTER);
    if (wake === 1'b1) begin
      passed++;
      $display("  pass held_wrong_rdy (WAKE after a wrong frame and RDY low): wake %b", wake);
    end else begin
      failed++;
      $display("  FAIL held_wrong_rdy (WAKE after a wrong frame and RDY low): wake %b", wake);
    end
    rst_n = 1'b0;
    #(2.0 * CLOCK_PERIOD);
    if (wake === 1'b0) begin
      passed++;
      $display("  pass held_reset (WAKE cleared by RST_N): wake %b", wake);
    end else begin
      failed++;
      $display("  FAIL held_reset (WAKE cleared by RST_N): wake %b", wake);
    end

    // Silence
    $display("silence for 20 ms");
    start_case(BASE_ID);
    #(20000.0 * US - IDLE_BEFORE);
    if (wake === 1'b0 && wake_rises == 0 && bits_seen == 0) begin
      passed++;
      $display("  pass silence (20 ms without carrier): wake %b, %0d bits", wake, bits_seen);
    end else begin
      failed++;
      $display("  FAIL silence (20 ms without carrier): wake %b, %0d rises, %0d bits", wake,
               wake_rises, bits_seen);
    end

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "WAKE differs from what the frames call for");
    $finish;
  end

endmodule
