// Wake-up receiver logic
`timescale 1ns / 1ps

module hw_logic (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        RDY,
    input  logic        DIN,
    input  logic [15:0] ID,
    output logic        WAKE,
    output logic        BIT,
    output logic        BIT_VALID
);

  logic [1:0] din_sync;
  logic       rdy_meta, rdy_sync;
  logic       synced, sync_found;

  // Synchronise RDY
  // RDY comes from the analog precharge timer with no relation to CLK, and
  // it feeds flops in both the decoder and the correlator.
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      rdy_meta <= 1'b0;
      rdy_sync <= 1'b0;
    end else begin
      rdy_meta <= RDY;
      rdy_sync <= rdy_meta;
    end
  end

  hw_sync sync (
      .CLK  (CLK),
      .RST_N(RST_N),
      .D    (DIN),
      .Q    (din_sync)
  );

  hw_manchester decoder (
      .CLK       (CLK),
      .RST_N     (RST_N),
      .RDY       (rdy_sync),
      .DIN       (din_sync),
      .BIT       (BIT),
      .BIT_VALID (BIT_VALID),
      .SYNCED    (synced),
      .SYNC_FOUND(sync_found)
  );

  hw_correlator correlator (
      .CLK       (CLK),
      .RST_N     (RST_N),
      .RDY       (rdy_sync),
      .SYNCED    (synced),
      .SYNC_FOUND(sync_found),
      .BIT       (BIT),
      .BIT_VALID (BIT_VALID),
      .ID        (ID),
      .WAKE      (WAKE)
  );

endmodule
