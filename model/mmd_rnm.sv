// mmd_rnm -- real-number model of analog/mmd.sp, the multi-modulus divider (ratio 4..15).
//
// Ports (analog/mmd.sp: vdd vss ck ratio0..3 div): ck the VCO clock, ratio the logic's ratio, div the
// divider output.
// Function, as the transistor divider: a period starts with a rising edge of div on a rising edge of
// ck; the ratio at the pins is registered at that edge and sets the period's length in ck cycles
// (codes 0..3 act as 4..7, as the divider's two-cell mode does); div stays high for 2 ck cycles
// (even ratio) or 3 (odd). div changes on the ck edge (its own delay is inside the lead delay of
// phase_sel_rnm, which retimes div on the next ck edge).
// Assertion: the registered ratio lies within 4..15.
`timescale 1ns / 1fs

module mmd_rnm (
    input  logic       ck,
    input  logic [3:0] ratio,
    output logic       div
);
  import rnm_pkg::*;

  int cnt_q;          // ck edges since the period began, less one
  int ratio_q;        // ratio of the period in progress
  int high_q;         // high time of div in ck cycles

  // Initial state (the bench's, at time 0): div rises at the first_edge-th rising edge of ck (>= 1),
  // ending a first period of ratio r0.
  function automatic void set_first_rise(int first_edge, int r0);
    ratio_q = r0;
    cnt_q = r0 - first_edge;
    high_q = (r0 % 2 == 1) ? 3 : 2;
  endfunction

  initial begin
    cnt_q = 0;
    ratio_q = 9;
    high_q = 3;
    div = 1'b0;
  end

  always @(posedge ck) begin
    int r;
    if (cnt_q >= ratio_q - 1) begin
      r = int'(ratio);
      if (bad(r >= 4 && r <= 15)) fail("mmd", $sformatf("ratio %0d outside 4..15", r));
      if (r < 4) r = r + 4;
      div <= 1'b1;
      cnt_q <= 0;
      ratio_q <= r;
      high_q <= (r % 2 == 1) ? 3 : 2;
    end else begin
      cnt_q <= cnt_q + 1;
      if (cnt_q + 1 == high_q) div <= 1'b0;
    end
  end

endmodule
