// Manchester decoder
`timescale 1ns / 1ps

module hw_manchester (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       RDY,
    input  logic [1:0] DIN,
    output logic       BIT,
    output logic       BIT_VALID,
    output logic       SYNCED,
    output logic       SYNC_FOUND
);

  // Like-edge interval limits in half-clocks, upper bounds inclusive
  // DIN carries two samples a clock, DIN[0] first. A half-bit is 8.192
  // half-clocks, and every split sits at the midpoint between two lengths.
  localparam logic [7:0] SHORTEST   = 8'd13;
  localparam logic [7:0] SPLIT_2_3  = 8'd20;
  localparam logic [7:0] SPLIT_3_4  = 8'd28;
  localparam logic [7:0] SPLIT_4_5  = 8'd36;
  localparam logic [7:0] SPLIT_5_6  = 8'd45;
  localparam logic [7:0] SPLIT_6_7  = 8'd53;
  localparam logic [7:0] LONGEST    = 8'd61;
  localparam logic [6:0] OVERDUE    = 7'd63;
  localparam logic [6:0] COUNT_FULL = 7'd127;

  // Half-bit index of the sync rise (-3 modulo 16)
  // The sync is 3 half-bits off then 3 on, and the payload starts at index 0.
  localparam logic [3:0] SYNC_RISE_INDEX = 4'd13;

  logic [5:0] history;
  logic [7:0] samples;
  logic       level;
  logic       accept_first, accept_second, accept, first_half, rising, falling;
  logic [2:0] preceding, ahead;
  logic [1:0] lead;
  logic [6:0] rise_count, fall_count, count;
  logic [7:0] interval;
  logic [2:0] half_bits;
  logic       sync_found, sync_late, rise_after_four;
  logic       synced;
  logic [3:0] rise_index, fall_index, edge_index, other_index, gap;
  logic       edge_legal, timeout;

  // Filter glitches
  // A new level is accepted once three half-clock samples in a row agree,
  // which drops every glitch shorter than 30.5 us. The check runs on DIN[0]
  // and on DIN[1], and both can never pass in the same clock.
  assign samples       = {history, DIN[0], DIN[1]};
  assign accept_first  = (samples[1] == samples[2]) && (samples[1] == samples[3]) && (samples[1] != level);
  assign accept_second = (samples[0] == samples[1]) && (samples[0] == samples[2]) && (samples[0] != level);
  assign accept        = accept_first || accept_second;
  assign first_half    = accept_first;
  assign rising        = accept && (first_half ? samples[1] : samples[0]);
  assign falling       = accept && !rising;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      history <= 6'd0;
      level   <= 1'b0;
    end else begin
      history <= samples[5:0];
      if (accept) level <= rising;
    end
  end

  // Move the edge ahead of a glitch
  // A sample of the new level just ahead of the accepted run, with one or two
  // old samples between, is either a glitch before the edge or the true start
  // of the run with a glitch of the old level after it. The edge is placed
  // between both readings. Where they lie 3 half-clocks apart, it is rounded
  // toward the reading with a one-sample glitch, because a short glitch
  // covers one sample far more often than two.
  assign preceding = first_half ? samples[7:5] : samples[6:4];
  assign ahead     = rising ? preceding : ~preceding;

  always_comb begin
    casez (ahead)
      3'b?11:  lead = 2'd2;
      3'b?01:  lead = 2'd1;
      3'b110:  lead = 2'd2;
      3'b010:  lead = 2'd1;
      default: lead = 2'd0;
    endcase
  end

  // Time like edges
  // A count holds the half-clocks from its last placed edge to the previous
  // DIN[1] sample. An edge accepted on DIN[0] lies one half-clock before the
  // end of this clock, and lead moves it earlier still.
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      rise_count <= COUNT_FULL;
      fall_count <= COUNT_FULL;
    end else if (!RDY) begin
      rise_count <= COUNT_FULL;
      fall_count <= COUNT_FULL;
    end else begin
      if (rising) rise_count <= {6'd0, first_half} + {5'd0, lead};
      else if (rise_count >= COUNT_FULL - 7'd1) rise_count <= COUNT_FULL;
      else rise_count <= rise_count + 7'd2;

      if (falling) fall_count <= {6'd0, first_half} + {5'd0, lead};
      else if (fall_count >= COUNT_FULL - 7'd1) fall_count <= COUNT_FULL;
      else fall_count <= fall_count + 7'd2;
    end
  end

  assign count    = rising ? rise_count : fall_count;
  assign interval = {1'b0, count} + 8'd2 - {7'd0, first_half} - {6'd0, lead};

  // Classify the interval
  always_comb begin
    if (interval < SHORTEST) half_bits = 3'd0;
    else if (interval <= SPLIT_2_3) half_bits = 3'd2;
    else if (interval <= SPLIT_3_4) half_bits = 3'd3;
    else if (interval <= SPLIT_4_5) half_bits = 3'd4;
    else if (interval <= SPLIT_5_6) half_bits = 3'd5;
    else if (interval <= SPLIT_6_7) half_bits = 3'd6;
    else if (interval <= LONGEST) half_bits = 3'd7;
    else half_bits = 3'd0;
  end

  // Note whether the last rise came 4 half-bits after the one before
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) rise_after_four <= 1'b0;
    else if (rising) rise_after_four <= half_bits == 3'd4;
  end

  // Detect the sync
  // An idle gap of about 0.45 to 0.8 ms before the preamble also gives a
  // falling interval of 6 or 7 half-bits. The sync is told apart by its rise,
  // which comes 4 half-bits after the last preamble rise, while the first
  // rise after an idle gap comes 5.5 half-bits or more after the one before.
  // The sync's fall lands on index 0 before a payload 1 and on index 1 before
  // a payload 0.
  assign sync_found = falling && (half_bits >= 3'd6) && rise_after_four;
  assign sync_late  = half_bits == 3'd7;

  // Place the edge on the half-bit grid
  // Every run lasts one or two half-bits, and a two half-bit run starts on an
  // odd index (mid-bit), so anything else is a code violation.
  assign edge_index  = (rising ? rise_index : fall_index) + {1'b0, half_bits};
  assign other_index = rising ? fall_index : rise_index;
  assign gap         = edge_index - other_index;
  assign edge_legal  = (half_bits != 3'd0) && ((gap == 4'd1) || ((gap == 4'd2) && other_index[0]));

  // Give up once a like edge is overdue
  assign timeout = (rise_count > OVERDUE) || (fall_count > OVERDUE);

  // Decode
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      synced     <= 1'b0;
      rise_index <= 4'd0;
      fall_index <= 4'd0;
      BIT        <= 1'b0;
      BIT_VALID  <= 1'b0;
      SYNC_FOUND <= 1'b0;
    end else begin
      BIT_VALID <= 1'b0;
      SYNC_FOUND <= 1'b0;

      if (!RDY) begin
        synced <= 1'b0;
      end else if (sync_found) begin
        synced     <= 1'b1;
        SYNC_FOUND <= 1'b1;
        rise_index <= SYNC_RISE_INDEX;
        fall_index <= {3'd0, sync_late};
        if (sync_late) begin
          BIT       <= 1'b0;
          BIT_VALID <= 1'b1;
        end
      end else if (synced && accept) begin
        if (edge_legal) begin
          if (rising) rise_index <= edge_index;
          else fall_index <= edge_index;

          // Emit a bit at every mid-bit edge
          if (edge_index[0]) begin
            BIT       <= rising;
            BIT_VALID <= 1'b1;
          end
        end else begin
          synced <= 1'b0;
        end
      end else if (timeout) begin
        synced <= 1'b0;
      end
    end
  end

  assign SYNCED = synced;

endmodule
