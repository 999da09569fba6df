// ============================================================================
// mash_cancel_tb.sv  self-checking mash_cancel bench on reference vectors
// ============================================================================

`timescale 1ns / 1ps

module mash_cancel_tb;

  localparam int STDERR     = 32'h8000_0002;
  localparam int MAX_REPORT = 10;

  logic               clk   = 1'b0;
  logic               rst_n = 1'b1;
  logic        [3:0]  k     = 4'd0;
  logic               d1    = 1'b0;
  logic               d2    = 1'b0;
  logic signed [14:0] y;

  mash_cancel dut (.clk, .rst_n, .k, .d1, .d2, .y);

  // Vector file
  string path;
  int    file;
  int    cycles;
  int    fields;

  // Row fields
  int row_rst_n;
  int row_k;
  int row_d1;
  int row_d2;
  int row_y;

  // Tallies
  int                 compared = 0;
  int                 failures = 0;
  int                 reported = 0;
  logic signed [14:0] expected_before;
  logic               bad;

  task automatic check(input string when, input int cycle,
                       input logic signed [14:0] expected);
    if ($isunknown(y) || y !== expected) begin
      bad = 1'b1;
      if (reported < MAX_REPORT)
        $fdisplay(STDERR, "cycle %0d %s edge: y %0d, expected %0d",
                  cycle, when, y, expected);
      reported++;
    end
  endtask

  initial begin
    if (!$value$plusargs("vectors=%s", path))
      $fatal(1, "no +vectors=FILE given");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot open %s", path);
    if ($fscanf(file, "%d\n", cycles) != 1 || cycles < 1)
      $fatal(1, "%s has no cycle count", path);

    // Inputs change 50 ns before the rising edge, as after the comparator
    // strobe. y is checked 25 ns after the inputs change, which catches a
    // reset that waits for the clock, and 40 ns after the edge.
    #10;
    expected_before = 15'sd0;
    for (int cycle = 0; cycle < cycles; cycle++) begin
      fields = $fscanf(file, "%d %d %d %d %d\n",
                       row_rst_n, row_k, row_d1, row_d2, row_y);
      if (fields != 5)
        $fatal(1, "%s ends at cycle %0d of %0d", path, cycle, cycles);

      rst_n = row_rst_n[0];
      k     = row_k[3:0];
      d1    = row_d1[0];
      d2    = row_d2[0];
      bad   = 1'b0;

      #25 check("before", cycle, row_rst_n == 0 ? 15'sd0 : expected_before);
      #25 clk = 1'b1;
      #40 check("after", cycle, 15'(row_y));
      #10 clk = 1'b0;

      expected_before = 15'(row_y);
      compared++;
      if (bad) failures++;
    end
    $fclose(file);

    $display("compared = %0d", compared);
    $display("failures = %0d", failures);
    if (compared != cycles)
      $fatal(1, "compared %0d of %0d cycles", compared, cycles);
    $finish(0);
  end

endmodule
