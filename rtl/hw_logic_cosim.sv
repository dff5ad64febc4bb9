// Logic wrapper for d_cosim
`timescale 1ns / 1ps

// Keep one input vector and one output vector, because vlnggen orders the
// ports of a Verilated model in its own way.
module hw_logic_cosim (
    input  logic [19:0] in_vec,
    output logic [2:0]  out_vec
);

  hw_logic logic_top (
      .CLK      (in_vec[0]),
      .RST_N    (in_vec[1]),
      .RDY      (in_vec[2]),
      .DIN      (in_vec[3]),
      .ID       (in_vec[19:4]),
      .WAKE     (out_vec[2]),
      .BIT      (out_vec[0]),
      .BIT_VALID(out_vec[1])
  );

endmodule
