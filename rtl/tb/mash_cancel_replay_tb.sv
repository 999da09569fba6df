// ============================================================================
// mash_cancel_replay_tb.sv  captured bitstreams through mash_cancel
// ============================================================================

`timescale 1ns / 1ps

module mash_cancel_replay_tb;

  localparam int RESET_CYCLES = 2;

  logic               clk   = 1'b0;
  logic               rst_n = 1'b1;
  logic        [3:0]  k     = 4'd0;
  logic               d1    = 1'b0;
  logic               d2    = 1'b0;
  logic signed [14:0] y;

  mash_cancel dut (.clk, .rst_n, .k, .d1, .d2, .y);

  string input_path;
  string output_path;
  int    input_file;
  int    output_file;
  int    code;
  int    cycles;
  int    bit1;
  int    bit2;

  task automatic edge_cycle();
    #50 clk = 1'b1;
    #40;
  endtask

  initial begin
    if (!$value$plusargs("input=%s", input_path))
      $fatal(1, "no +input=FILE given");
    if (!$value$plusargs("output=%s", output_path))
      $fatal(1, "no +output=FILE given");
    if (!$value$plusargs("k=%d", code) || code < 0 || code > 15)
      $fatal(1, "no +k=CODE from 0 to 15 given");
    input_file = $fopen(input_path, "r");
    if (input_file == 0)
      $fatal(1, "cannot open %s", input_path);
    output_file = $fopen(output_path, "w");
    if (output_file == 0)
      $fatal(1, "cannot open %s", output_path);
    if ($fscanf(input_file, "%d\n", cycles) != 1 || cycles < 1)
      $fatal(1, "%s has no cycle count", input_path);

    // Reset
    #10 rst_n = 1'b0;
    k = code[3:0];
    for (int cycle = 0; cycle < RESET_CYCLES; cycle++) begin
      edge_cycle();
      #10 clk = 1'b0;
    end

    // Replay, one row of y after each edge
    rst_n = 1'b1;
    for (int cycle = 0; cycle < cycles; cycle++) begin
      if ($fscanf(input_file, "%d %d\n", bit1, bit2) != 2)
        $fatal(1, "%s ends at cycle %0d of %0d", input_path, cycle, cycles);
      d1 = bit1[0];
      d2 = bit2[0];
      edge_cycle();
      $fdisplay(output_file, "%b", y);
      #10 clk = 1'b0;
    end

    $fclose(input_file);
    $fclose(output_file);
    $finish(0);
  end

endmodule
