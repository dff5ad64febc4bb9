// Identifier correlator
`timescale 1ns / 1ps

module hw_correlator (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        RDY,
    input  logic        SYNCED,
    input  logic        SYNC_FOUND,
    input  logic        BIT,
    input  logic        BIT_VALID,
    input  logic [15:0] ID,
    output logic        WAKE
);

  localparam logic [4:0] PAYLOAD_BITS = 5'd16;
  localparam logic [4:0] DONE = 5'd17;

  // Clocks of silence that end a frame after its last bit
  // A bit lasts 8.19 clocks, so a 17th bit would come within 9 clocks and
  // 12 clocks (1.46 bits) leave room for the decoder's clock-phase jitter.
  // The decoder's own time-out comes at least 19 clocks after the last bit.
  localparam logic [3:0] QUIET_CLOCKS = 4'd12;

  logic [15:0] payload;
  logic [4:0]  count;
  logic [3:0]  quiet;

  // Count and compare
  // SYNCED drops on a code violation, on RDY low and on the decoder's
  // time-out, and each of these clears the count. DONE covers both a frame
  // that was compared and one that ran past 16 bits, so it holds until the
  // next sync.
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      payload <= 16'd0;
      count   <= 5'd0;
      quiet   <= 4'd0;
      WAKE    <= 1'b0;
    end else if (!RDY || !SYNCED) begin
      count <= 5'd0;
      quiet <= 4'd0;
    end else if (SYNC_FOUND) begin
      if (BIT_VALID) payload <= {payload[14:0], BIT};
      count <= {4'd0, BIT_VALID};
      quiet <= 4'd0;
    end else if (BIT_VALID) begin
      payload <= {payload[14:0], BIT};
      quiet   <= 4'd0;
      if (count != DONE) count <= count + 5'd1;
    end else if (count == PAYLOAD_BITS) begin
      if (quiet == QUIET_CLOCKS - 4'd1) begin
        count <= DONE;
        if (payload == ID) WAKE <= 1'b1;
      end else begin
        quiet <= quiet + 4'd1;
      end
    end
  end

endmodule
