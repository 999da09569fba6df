// ============================================================================
// mash_cancel.sv  1-1 cascade cancellation with trimmed pole
// ============================================================================

module mash_cancel (
    input  logic               clk,
    input  logic               rst_n,
    input  logic        [3:0]  k,
    input  logic               d1,
    input  logic               d2,
    output logic signed [14:0] y
);

  // Previous decisions
  logic d1_last;
  logic d2_last;

  // Differentiator pole, 4096 p_d
  logic signed [14:0] pole;
  assign pole = 15'sd4096 - $signed({11'd0, k});

  // y[n] = 4096 (s1[n-1] + s2[n]) - (4096 - k) s2[n-1]
  logic signed [14:0] coarse;
  logic signed [14:0] fine;
  logic signed [14:0] y_next;

  always_comb begin
    case ({d1_last, d2})
      2'b00:   coarse = -15'sd8192;
      2'b11:   coarse =  15'sd8192;
      default: coarse =  15'sd0;
    endcase
    fine   = d2_last ? -pole : pole;
    y_next = coarse + fine;
  end

  // Registers
  // d2 of the current edge feeds y directly, so y[n] is loaded on the edge
  // that samples d2[n]. Reset clears the history to d = 0 (s = -1).
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      d1_last <= 1'b0;
      d2_last <= 1'b0;
      y       <= 15'sd0;
    end else begin
      d1_last <= d1;
      d2_last <= d2;
      y       <= y_next;
    end
  end

endmodule
