// ============================================================================
// mash_cancel_reset_tb.sv  unknown and non-zero output checks around reset
// ============================================================================

`timescale 1ns / 1ps

module mash_cancel_reset_tb;

  localparam int SEED         = 7;
  localparam int RESET_CYCLES = 6;
  localparam int RUN_CYCLES   = 40;

  logic               clk;
  logic               rst_n;
  logic        [3:0]  k;
  logic               d1;
  logic               d2;
  logic signed [14:0] y;

  mash_cancel dut (.clk, .rst_n, .k, .d1, .d2, .y);

  int seed            = SEED;
  int unknown_outputs = 0;
  int reset_nonzero   = 0;

  // Every output bit that is X or Z counts once a sample
  task automatic sample();
    for (int bit_index = 0; bit_index < 15; bit_index++)
      if ($isunknown(y[bit_index])) unknown_outputs++;
    if (!rst_n && y !== 15'sd0) reset_nonzero++;
  endtask

  // Stimulus
  // Reset is asserted from time 0 with every input driven, and released
  // between edges. y is sampled 1 ns after each clock edge.
  initial begin
    rst_n = 1'b0;
    clk   = 1'b0;
    k     = 4'd11;
    d1    = 1'b1;
    d2    = 1'b0;

    for (int cycle = 0; cycle < RESET_CYCLES + RUN_CYCLES; cycle++) begin
      clk = 1'b0;
      if (cycle == RESET_CYCLES) rst_n = 1'b1;
      if (cycle == RESET_CYCLES + RUN_CYCLES / 2) k = 4'd3;
      d1 = $random(seed) & 1;
      d2 = $random(seed) & 1;
      #1  sample();
      #49 clk = 1'b1;
      #1  sample();
      #49;
    end

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("reset_nonzero = %0d", reset_nonzero);
    if (reset_nonzero != 0)
      $fatal(1, "y was not 0 while in reset");
    $finish(0);
  end

endmodule
