// Manchester decoder testbench
`timescale 1ns / 1ps

module tb_manchester;

  localparam real CLOCK_PERIOD = 30517.578;
  localparam real HALF_BIT = 125000.0;
  localparam real US = 1000.0;
  localparam real IDLE_AFTER = 1500.0 * US;
  localparam int PHASES = 16;
  localparam int GAP_PHASES = 8;
  localparam int GAP_FRAMES = 4;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic rdy = 1'b0;
  logic din = 1'b0;
  logic [1:0] din_sync;
  logic bit_out, bit_valid, synced;

  integer seed = 20240611;
  int passed = 0;
  int failed = 0;
  int group_passed, group_failed, group_glitches, group_case;
  string group_tag;

  logic [31:0] received;
  int received_count;
  real sync_fall_time;
  logic early_sync;

  hw_sync sync (
      .CLK  (clk),
      .RST_N(rst_n),
      .D    (din),
      .Q    (din_sync)
  );

  hw_manchester dut (
      .CLK      (clk),
      .RST_N    (rst_n),
      .RDY      (rdy),
      .DIN      (din_sync),
      .BIT      (bit_out),
      .BIT_VALID(bit_valid),
      .SYNCED   (synced)
  );

  always #(CLOCK_PERIOD / 2.0) clk = ~clk;

  // Collect decoded bits
  always @(posedge clk) begin
    if (bit_valid) begin
      received <= {received[30:0], bit_out};
      received_count <= received_count + 1;
    end
  end

  // Flag SYNCED rising before the nominal sync fall of the frame
  always @(posedge synced) begin
    if ($realtime < sync_fall_time) early_sync = 1'b1;
  end

  // Random helpers
  function automatic real uniform(input real low, input real high);
    uniform = low + (high - low) * ($unsigned($random(seed)) % 1000000) / 1000000.0;
  endfunction

  function automatic int pick(input int count);
    pick = $unsigned($random(seed)) % count;
  endfunction

  task automatic wait_until(input real when);
    if (when > $realtime) #(when - $realtime);
  endtask

  // Send idle carrier-off time, with optional glitches spread over it
  task automatic send_idle(input real duration, input int glitches);
    real start, slot, width;
    start = $realtime;
    din = 1'b0;
    slot = duration / (glitches + 1);
    for (int i = 1; i <= glitches; i++) begin
      width = uniform(1.0, 25.0) * US;
      group_glitches++;
      wait_until(start + i * slot + uniform(-0.3, 0.3) * slot);
      din = 1'b1;
      #(width);
      din = 1'b0;
    end
    wait_until(start + duration);
  endtask

  // Drive one frame from a given start time
  // Carrier-on runs are lengthened by distortion and off runs shortened by
  // it. With glitch_spacing above zero, one run in every glitch_spacing runs
  // that lasts at least glitch_min_run gets a glitch of the opposite level,
  // near its start, near its end or anywhere inside it. The task returns
  // after the last edge, with the nominal end of the frame in frame_end.
  task automatic drive_frame(input logic [15:0] payload, input int length, input real distortion,
                             input real start, input int glitch_spacing,
                             input real glitch_min_run, output real frame_end);
    logic half[0:63];
    real edge_time[0:63];
    logic edge_level[0:63];
    int half_count, edge_count, first_glitch;
    real run_length, width, offset;
    logic level, next;

    // Build the preamble 0101
    half_count = 0;
    for (int i = 0; i < 4; i++) begin
      half[half_count] = ~i[0];
      half[half_count+1] = i[0];
      half_count += 2;
    end

    // Add the sync, 3 half-bits off and 3 on
    for (int i = 0; i < 6; i++) begin
      half[half_count] = (i >= 3);
      half_count++;
    end

    // Add the payload, MSB first
    for (int i = length - 1; i >= 0; i--) begin
      half[half_count] = ~payload[i];
      half[half_count+1] = payload[i];
      half_count += 2;
    end

    // Place the edges
    edge_count = 0;
    level = 1'b0;
    for (int i = 0; i <= half_count; i++) begin
      next = (i < half_count) ? half[i] : 1'b0;
      if (next != level) begin
        edge_time[edge_count] = start + i * HALF_BIT + (next ? -distortion / 2.0 : distortion / 2.0);
        edge_level[edge_count] = next;
        edge_count++;
        level = next;
      end
    end

    // Drive the runs
    received = 32'd0;
    received_count = 0;
    early_sync = 1'b0;
    sync_fall_time = start + 8 * HALF_BIT;
    first_glitch = (glitch_spacing > 0) ? pick(glitch_spacing) : 0;
    for (int j = 0; j < edge_count; j++) begin
      wait_until(edge_time[j]);
      din = edge_level[j];

      if (glitch_spacing > 0 && j + 1 < edge_count && j % glitch_spacing == first_glitch) begin
        run_length = edge_time[j+1] - edge_time[j];
        if (run_length >= glitch_min_run) begin
          width = uniform(1.0, 25.0) * US;
          case (pick(3))
            0: offset = uniform(1.0, 60.0) * US;
            1: offset = run_length - width - uniform(1.0, 60.0) * US;
            default: offset = uniform(1.0 * US, run_length - width - 1.0 * US);
          endcase
          if (offset < 1.0 * US) offset = 1.0 * US;
          if (offset > run_length - width - 1.0 * US) offset = run_length - width - 1.0 * US;
          wait_until(edge_time[j] + offset);
          group_glitches++;
          din = ~edge_level[j];
          #(width);
          din = edge_level[j];
        end
      end
    end

    frame_end = start + half_count * HALF_BIT;
  endtask

  // Send one frame and its trailing idle
  task automatic send_frame(input logic [15:0] payload, input int length, input real distortion,
                            input real phase, input int glitch_spacing, input real glitch_min_run,
                            input real idle_after);
    real frame_end;

    // Align to the clock phase
    @(posedge clk);
    drive_frame(payload, length, distortion, $realtime + 100.0 * US + phase, glitch_spacing,
                glitch_min_run, frame_end);
    wait_until(frame_end + idle_after);
  endtask

  // Send frames separated by a fixed idle gap
  // The grid of every frame follows the previous one by exactly the gap, so
  // the clock phase moves from frame to frame. Each frame is checked just
  // before the next one starts, and SYNCED is only required low after the
  // long idle that follows the last frame. SYNCED must never rise before the
  // sync of a frame.
  task automatic send_gapped(input int frames, input real gap, input real distortion,
                             input real phase);
    logic [15:0] payload;
    int length;
    real start, frame_end, frame_phase, offset;

    @(posedge clk);
    start = $realtime + 100.0 * US + phase;
    for (int f = 0; f < frames; f++) begin
      length = pick(2) ? 16 : 8;
      payload = $random(seed);
      offset = start - 100.0 * US - CLOCK_PERIOD / 2.0;
      frame_phase = offset - CLOCK_PERIOD * $floor(offset / CLOCK_PERIOD);
      drive_frame(payload, length, distortion, start, 0, 0.0, frame_end);

      if (f + 1 < frames) begin
        start = frame_end + gap;
        wait_until(start - 60.0 * US);
        check_frame("gap", payload, length, distortion, frame_phase, 1'b0, 1'b1);
      end else begin
        wait_until(frame_end + IDLE_AFTER);
        check_frame("gap", payload, length, distortion, frame_phase, 1'b1, 1'b1);
      end
    end
  endtask

  // Compare what was decoded with what was sent
  // With idle_done set, SYNCED must also have dropped by the end of the idle,
  // and with sync_only set, it must not have risen before the sync.
  task automatic check_frame(input string name, input logic [15:0] payload, input int length,
                             input real distortion, input real phase, input logic idle_done,
                             input logic sync_only);
    logic [15:0] expected, got;
    logic ok;
    expected = payload & ((32'd1 << length) - 1);
    got = received[15:0] & ((32'd1 << length) - 1);
    ok = (received_count == length) && (got == expected) && !(idle_done && synced)
        && !(sync_only && early_sync);
    group_case++;
    if (ok) begin
      passed++;
      group_passed++;
    end else begin
      failed++;
      group_failed++;
      $display("  FAIL %s.%0d (%s): payload %0d'h%h, d %0.1f us, phase %0.2f us, got %0d bits %h, synced %b, early sync %b",
               group_tag, group_case, name, length, expected, distortion / US, phase / US,
               received_count, received[15:0], synced, early_sync);
    end
  endtask

  task automatic check_case(input string name, input logic [15:0] payload, input int length,
                            input real distortion, input real phase);
    check_frame(name, payload, length, distortion, phase, 1'b1, 1'b0);
  endtask

  // Case ids are the group tag and the case number within the group
  task automatic start_group(input string tag, input string name);
    group_tag = tag;
    group_case = 0;
    group_passed = 0;
    group_failed = 0;
    group_glitches = 0;
    $display("%s (%s)", name, tag);
  endtask

  task automatic end_group();
    $display("  %0d passed, %0d failed in this group, %0d glitches sent", group_passed,
             group_failed, group_glitches);
  endtask

  logic [15:0] directed[0:19];
  int directed_length[0:19];
  real distortions[0:4];
  real gaps[0:6];
  int spacings[0:3];
  logic [15:0] payload;
  int length;
  real distortion, phase;

  initial begin
    // Directed payloads: every leading pair, preamble look-alikes and extremes
    directed = '{
        16'h00, 16'hFF, 16'h55, 16'hAA, 16'h5A, 16'h50, 16'h3C, 16'hC3, 16'h01, 16'h80,
        16'h96, 16'h69, 16'h0000, 16'hFFFF, 16'h5555, 16'hAAAA, 16'h5A5A, 16'hA5C3, 16'h0F0F,
        16'h8001
    };
    for (int i = 0; i < 20; i++) directed_length[i] = (i < 12) ? 8 : 16;
    distortions = '{0.0, -35.0 * US, 35.0 * US, -70.0 * US, 70.0 * US};
    spacings = '{4, 2, 3, 1};
    gaps = '{400.0 * US, 450.0 * US, 500.0 * US, 600.0 * US, 700.0 * US, 800.0 * US, 900.0 * US};

    // Reset and enable
    #(5.0 * CLOCK_PERIOD);
    rst_n = 1'b1;
    #(3.0 * CLOCK_PERIOD);
    rdy = 1'b1;
    send_idle(5000.0 * US, 0);

    // Sweep directed payloads over distortion and clock phase
    for (int k = 0; k < 5; k++) begin
      start_group($sformatf("directed_d%0.0f", distortions[k] / US),
                  $sformatf("directed payloads, d %0.0f us, %0d clock phases", distortions[k] / US,
                            PHASES));
      for (int p = 0; p < PHASES; p++) begin
        for (int i = 0; i < 20; i++) begin
          phase = p * CLOCK_PERIOD / PHASES;
          send_frame(directed[i], directed_length[i], distortions[k], phase, 0, 0.0, IDLE_AFTER);
          check_case("directed", directed[i], directed_length[i], distortions[k], phase);
        end
      end
      end_group();
    end

    // Random payloads, distortion and phase
    start_group("random", "random payloads, d from -70 to +70 us");
    for (int i = 0; i < 400; i++) begin
      length = pick(2) ? 16 : 8;
      payload = $random(seed);
      distortion = uniform(-70.0, 70.0) * US;
      phase = uniform(0.0, CLOCK_PERIOD);
      send_frame(payload, length, distortion, phase, 0, 0.0, IDLE_AFTER);
      check_case("random", payload, length, distortion, phase);
    end
    end_group();

    // Glitches without distortion, from one in every fourth run to one in every run
    foreach (spacings[k]) begin
      start_group($sformatf("glitch_every_%0d", spacings[k]),
                  $sformatf("one glitch every %0d runs, d 0 us", spacings[k]));
      for (int p = 0; p < PHASES; p++) begin
        for (int i = 0; i < 20; i++) begin
          phase = p * CLOCK_PERIOD / PHASES;
          send_frame(directed[i], directed_length[i], 0.0, phase, spacings[k], 0.0, IDLE_AFTER);
          check_case("glitch", directed[i], directed_length[i], 0.0, phase);
        end
      end
      end_group();
    end

    // Glitches with distortion, only in runs of 200 us or longer
    start_group("glitch_distorted",
                "one glitch every 4 runs of 200 us or longer, d -35 and +35 us");
    for (int k = 1; k <= 2; k++) begin
      for (int i = 0; i < 160; i++) begin
        length = pick(2) ? 16 : 8;
        payload = $random(seed);
        phase = uniform(0.0, CLOCK_PERIOD);
        send_frame(payload, length, distortions[k], phase, 4, 200.0 * US, IDLE_AFTER);
        check_case("glitch", payload, length, distortions[k], phase);
      end
    end
    end_group();

    // Long idle with glitches before each frame
    start_group("long_idle", "long idle with glitches");
    for (int i = 0; i < 20; i++) begin
      send_idle(20000.0 * US, 40);
      length = pick(2) ? 16 : 8;
      payload = $random(seed);
      distortion = uniform(-35.0, 35.0) * US;
      phase = uniform(0.0, CLOCK_PERIOD);
      send_frame(payload, length, distortion, phase, 0, 0.0, IDLE_AFTER);
      check_case("long idle", payload, length, distortion, phase);
    end
    end_group();

    // Frames back to back with 1.2 ms idle between them
    start_group("back_to_back", "frames back to back");
    for (int i = 0; i < 100; i++) begin
      length = pick(2) ? 16 : 8;
      payload = $random(seed);
      distortion = uniform(-35.0, 35.0) * US;
      phase = uniform(0.0, CLOCK_PERIOD);
      send_frame(payload, length, distortion, phase, 0, 0.0, 1200.0 * US);
      check_case("back to back", payload, length, distortion, phase);
    end
    end_group();

    // Frames separated by short idle gaps
    // An idle gap of about 0.45 to 0.8 ms followed by the first preamble
    // half-bit gives a falling interval of 6 or 7 half-bits, like the sync.
    foreach (gaps[g]) begin
      start_group($sformatf("gap_%0.0f", gaps[g] / US),
                  $sformatf("%0d frames with %0.0f us idle between them, d 0 and +-35 us, %0d clock phases",
                            GAP_FRAMES, gaps[g] / US, GAP_PHASES));
      for (int k = 0; k < 3; k++) begin
        for (int p = 0; p < GAP_PHASES; p++) begin
          phase = p * CLOCK_PERIOD / GAP_PHASES;
          send_gapped(GAP_FRAMES, gaps[g], distortions[k], phase);
        end
      end
      end_group();
    end

    // Hold RDY low through a frame, which must give no bits
    start_group("rdy_reset", "RDY low and reset");
    rdy = 1'b0;
    send_frame(16'hA5, 8, 0.0, 0.0, 0, 0.0, IDLE_AFTER);
    check_case("RDY low", 16'h00, 0, 0.0, 0.0);
    rdy = 1'b1;
    send_frame(16'hA5, 8, 0.0, 0.0, 0, 0.0, IDLE_AFTER);
    check_case("after RDY", 16'hA5, 8, 0.0, 0.0);

    // Pulse RST_N during the preamble, which must not cost the frame
    fork
      send_frame(16'h3C, 8, 20.0 * US, 0.0, 0, 0.0, IDLE_AFTER);
      begin
        #(160.0 * US);
        rst_n = 1'b0;
        #(10.0 * US);
        rst_n = 1'b1;
      end
    join
    check_case("reset in preamble", 16'h3C, 8, 20.0 * US, 0.0);
    end_group();

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "decoded bits differ from those sent");
    $finish;
  end

endmodule
