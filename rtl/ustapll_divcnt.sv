// ustapll_divcnt -- divided-VCO edge counter of the ustapll logic, shared by the lock detector and
// the calibration of the start-up sequencer.
//
// Function
//   clk_div (the divider's lead edge) clocks a 3-bit Gray counter on its rising edge. The clk_ref
//   domain (FALLING edge of clk_ref) samples it through two flip-flops, converts it to binary and
//   gives, at every falling edge of clk_ref, delta_o = the number of clk_div rising edges (mod 8)
//   between the last two samples. A Gray code changes one bit an edge, so a sample taken while it
//   changes reads the old or the new value, never another one. delta_o is exact while clk_div
//   makes at most 7 rising edges a reference cycle (700 MHz); the logic's largest clk_div is the
//   VCO divided by 4 during calibration (267 MHz at 1.067 GHz).
//   delta_o lags clk_div by two to three reference cycles (the synchronizer).
// Reset: rst_ni asserts asynchronously in both domains; the release is synchronised in each
//   domain (run_div_i from the clk_div domain's ustapll_rst_sync, run_ref_i from clk_ref's): while
//   run_div_i = 0 the counter is held at 0, while run_ref_i = 0 the samples are held at 0.
`timescale 1ns / 1ps
`default_nettype none

module ustapll_divcnt (
    input  logic       clk_ref,
    input  logic       clk_div,
    input  logic       rst_ni,
    input  logic       run_ref_i,
    input  logic       run_div_i,
    output logic [2:0] delta_o
);

  // clk_div domain: Gray counter.
  logic [2:0] bin_div_q, gray_div_q, bin_div_d;
  assign bin_div_d = bin_div_q + 3'd1;

  always_ff @(posedge clk_div or negedge rst_ni) begin
    if (!rst_ni) begin
      bin_div_q  <= 3'd0;
      gray_div_q <= 3'd0;
    end else if (!run_div_i) begin
      bin_div_q  <= 3'd0;
      gray_div_q <= 3'd0;
    end else begin
      bin_div_q  <= bin_div_d;
      gray_div_q <= bin_div_d ^ (bin_div_d >> 1);
    end
  end

  // clk_ref domain: two-flop synchronizer, Gray to binary, difference of consecutive samples.
  logic [2:0] sync1_q, sync2_q, prev_bin_q, bin_now;

  assign bin_now[2] = sync2_q[2];
  assign bin_now[1] = sync2_q[2] ^ sync2_q[1];
  assign bin_now[0] = sync2_q[2] ^ sync2_q[1] ^ sync2_q[0];
  assign delta_o    = bin_now - prev_bin_q;

  always_ff @(negedge clk_ref or negedge rst_ni) begin
    if (!rst_ni) begin
      sync1_q    <= 3'd0;
      sync2_q    <= 3'd0;
      prev_bin_q <= 3'd0;
    end else if (!run_ref_i) begin
      sync1_q    <= 3'd0;
      sync2_q    <= 3'd0;
      prev_bin_q <= 3'd0;
    end else begin
      sync1_q    <= gray_div_q;
      sync2_q    <= sync1_q;
      prev_bin_q <= bin_now;
    end
  end

endmodule

`default_nettype wire
