// DIN synchroniser
`timescale 1ns / 1ps

// Q[0] is DIN sampled on the rising clock edge and Q[1] DIN sampled half a
// clock later on the falling edge. Both go through two flops, so the pair
// seen at a rising edge is in time order.
module hw_sync (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       D,
    output logic [1:0] Q
);

  logic meta_rise, sample_rise;
  logic meta_fall, sample_fall;

  // Sample on the rising edge
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      meta_rise   <= 1'b0;
      sample_rise <= 1'b0;
    end else begin
      meta_rise   <= D;
      sample_rise <= meta_rise;
    end
  end

  // Sample on the falling edge
  // These flops are clocked on the falling edge, so the path from
  // sample_fall into the decoder is half a clock period long.
  always_ff @(negedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      meta_fall   <= 1'b0;
      sample_fall <= 1'b0;
    end else begin
      meta_fall   <= D;
      sample_fall <= meta_fall;
    end
  end

  assign Q = {sample_fall, sample_rise};

endmodule
