// Logic reset test
`timescale 1ns / 1ps

module tb_reset;

  localparam real CLOCK_PERIOD = 30517.578;
  localparam real HALF_BIT = 125000.0;
  localparam real US = 1000.0;
  localparam logic [15:0] IDENTIFIER = 16'hB4C6;

  logic clk = 1'bx;
  logic rst_n = 1'bx;
  logic rdy = 1'bx;
  logic din = 1'bx;
  logic [15:0] id = 16'hxxxx;
  logic wake, bit_out, bit_valid;
  logic clock_on = 1'b0;
  logic checking = 1'b0;

  logic [2:0] unknown;
  int samples = 0;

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

  // Run the clock once it is known
  always #(CLOCK_PERIOD / 2.0) if (clock_on) clk = ~clk;

  // Note every output that is ever unknown while checking
  // Outputs are sampled a quarter period after each clock edge, and at every
  // change of an output.
  always @(clk or wake or bit_out or bit_valid) begin
    if (checking) begin
      #(CLOCK_PERIOD / 4.0);
      samples++;
      if ($isunknown(bit_out)) unknown[0] = 1'b1;
      if ($isunknown(bit_valid)) unknown[1] = 1'b1;
      if ($isunknown(wake)) unknown[2] = 1'b1;
    end
  end

  task automatic send_bits(input logic [15:0] value, input int length);
    for (int i = length - 1; i >= 0; i--) begin
      din = ~value[i];
      #(HALF_BIT);
      din = value[i];
      #(HALF_BIT);
    end
  endtask

  task automatic report(input string phase);
    $display("logic_reset: %s, unknown outputs so far %0d (BIT %b, BIT_VALID %b, WAKE %b)",
             phase, $countones(unknown), unknown[0], unknown[1], unknown[2]);
  endtask

  initial begin
    unknown = 3'b000;

    // Assert reset with every other input unknown
    $display("logic_reset: every input unknown, then RST_N low");
    #(100.0 * US);
    rst_n = 1'b0;
    #(1.0 * US);
    checking = 1'b1;

    // Toggle an unknown clock through reset
    repeat (4) begin
      clk = 1'b0;
      #(CLOCK_PERIOD / 2.0);
      clk = 1'bx;
      #(CLOCK_PERIOD / 2.0);
      clk = 1'b1;
      #(CLOCK_PERIOD / 2.0);
    end
    report("reset held with unknown inputs");

    // Make the inputs known and leave reset
    $display("logic_reset: inputs known, RST_N high, RDY high");
    clk = 1'b0;
    din = 1'b0;
    rdy = 1'b0;
    id = IDENTIFIER;
    clock_on = 1'b1;
    #(3.0 * CLOCK_PERIOD);
    rst_n = 1'b1;
    #(3.0 * CLOCK_PERIOD);
    rdy = 1'b1;
    #(500.0 * US);
    report("idle after reset");

    // Send a right frame: preamble, sync, identifier
    $display("logic_reset: sending the identifier");
    send_bits(16'b0101, 4);
    din = 1'b0;
    #(3.0 * HALF_BIT);
    din = 1'b1;
    #(3.0 * HALF_BIT);
    send_bits(IDENTIFIER, 16);
    din = 1'b0;
    #(2000.0 * US);
    report("after the frame");
    if (wake !== 1'b1) $display("logic_reset: note: WAKE is %b after the right frame", wake);

    // Pulse reset with the clock running
    $display("logic_reset: RST_N pulse with the clock running");
    rst_n = 1'b0;
    #(2.0 * CLOCK_PERIOD);
    rst_n = 1'b1;
    #(1000.0 * US);
    report("after the second reset");

    checking = 1'b0;
    $display("logic_reset: %0d output samples", samples);
    $display("unknown_outputs = %0d", $countones(unknown));
    if (samples == 0) $fatal(1, "no output was sampled");
    if (unknown != 3'b000) $fatal(1, "an output was unknown after reset");
    $finish;
  end

endmodule
