// Decoder wrapper for d_cosim
`timescale 1ns / 1ps

// Keep one input vector and one output vector, because vlnggen orders the
// ports of a Verilated model in its own way.
module hw_logic_cosim (
    input  logic [3:0] in_vec,
    output logic [2:0] out_vec
);

  logic clk, rst_n, rdy, din;
  logic [1:0] din_sync;

  assign clk   = in_vec[0];
  assign rst_n = in_vec[1];
  assign rdy   = in_vec[2];
  assign din   = in_vec[3];

  hw_sync sync (
      .CLK  (clk),
      .RST_N(rst_n),
      .D    (din),
      .Q    (din_sync)
  );

  hw_manchester decoder (
      .CLK      (clk),
      .RST_N    (rst_n),
      .RDY      (rdy),
      .DIN      (din_sync),
      .BIT      (out_vec[0]),
      .BIT_VALID(out_vec[1]),
      .SYNCED   (out_vec[2])
  );

endmodule
