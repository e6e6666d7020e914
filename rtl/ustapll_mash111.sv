// ustapll_mash111 -- MASH 1-1-1 delta-sigma modulator with a programmable modulus.
//
// Function
//   Three first-order accumulators modulo `modulus` (MOD), pipelined: stage 1 accumulates the
//   fractional word `frac` (f), stage 2 accumulates the registered residue of stage 1, stage 3 the
//   registered residue of stage 2. With carries c1, c2, c3 (0 or 1) registered at update n, the
//   output is
//       c[n] = c1[n-2] + (c2[n-1] - c2[n-2]) + (c3[n] - 2*c3[n-1] + c3[n-2])      (-3 .. +4)
//   so that, in z-transform terms, c = z^-2 * f/MOD - (1 - z^-1)^3 * e3/MOD: the mean of c is f/MOD
//   and the quantization error is third-order shaped. The caller forms y[n] = K + c[n] in units of
//   1/Q (Q = 4 at step 1/4, Q = 1 at step 1), so (N + alpha) * Q = K + f/MOD.
//
//   Exact mean: the accumulator state (acc1, acc2, acc3) evolves by an invertible map, so from the
//   all-zero reset state it returns to all zeros after a period P. Over any P consecutive updates
//   from update 3 on (once the carry delay line holds carries of the running sequence), the
//   difference terms telescope to zero and sum(c) = (number of stage-1 carries) = f * P / MOD
//   exactly. The first two updates after reset use the reset value 0 of the delayed carries.
//
// Constraints
//   1 <= modulus <= 4095 and frac < modulus: the register block (ustapll_regs.sv) only ever hands
//   over words that meet them, both at once (shadow registers, committed by the write of MOD's
//   high nibble), and `clear` pulses at that commit, so no accumulator is left above a new MOD.
//
// Timing
//   Registers are clocked on the FALLING edge of clk_ref (the loop's update edge; see
//   ustapll_logic). Asynchronous active-low reset rst_ni, synchronous `clear` (the synchronised
//   reset release, a restart, the sequencer's release of the loop, a commit of f and MOD): both
//   bring every accumulator and carry to 0.
`timescale 1ns / 1ps
`default_nettype none

module ustapll_mash111 (
    input  logic              clk_ref,
    input  logic              rst_ni,
    input  logic              clear,
    input  logic [11:0]       frac,
    input  logic [11:0]       modulus,
    output logic signed [3:0] c
);

  logic [11:0] acc1_q, acc2_q, acc3_q;
  logic        c1_q, c1_q1, c1_q2;
  logic        c2_q, c2_q1, c2_q2;
  logic        c3_q, c3_q1, c3_q2;

  // One accumulator stage: sum, carry and wrapped residue.
  logic [12:0] s1, s2, s3;
  logic        k1, k2, k3;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [12:0] r1, r2, r3;     // bit 12 is always 0 after the wrap
  /* verilator lint_on UNUSEDSIGNAL */

  always_comb begin
    s1 = {1'b0, acc1_q} + {1'b0, frac};
    s2 = {1'b0, acc2_q} + {1'b0, acc1_q};
    s3 = {1'b0, acc3_q} + {1'b0, acc2_q};
    k1 = (s1 >= {1'b0, modulus});
    k2 = (s2 >= {1'b0, modulus});
    k3 = (s3 >= {1'b0, modulus});
    r1 = k1 ? (s1 - {1'b0, modulus}) : s1;
    r2 = k2 ? (s2 - {1'b0, modulus}) : s2;
    r3 = k3 ? (s3 - {1'b0, modulus}) : s3;
  end

  always_ff @(negedge clk_ref or negedge rst_ni) begin
    if (!rst_ni) begin
      acc1_q <= '0; acc2_q <= '0; acc3_q <= '0;
      {c1_q, c1_q1, c1_q2} <= '0;
      {c2_q, c2_q1, c2_q2} <= '0;
      {c3_q, c3_q1, c3_q2} <= '0;
    end else if (clear) begin
      acc1_q <= '0; acc2_q <= '0; acc3_q <= '0;
      {c1_q, c1_q1, c1_q2} <= '0;
      {c2_q, c2_q1, c2_q2} <= '0;
      {c3_q, c3_q1, c3_q2} <= '0;
    end else begin
      acc1_q <= r1[11:0];
      acc2_q <= r2[11:0];
      acc3_q <= r3[11:0];
      c1_q <= k1; c1_q1 <= c1_q; c1_q2 <= c1_q1;
      c2_q <= k2; c2_q1 <= c2_q; c2_q2 <= c2_q1;
      c3_q <= k3; c3_q1 <= c3_q; c3_q2 <= c3_q1;
    end
  end

  // c = c1[n-2] + c2[n-1] - c2[n-2] + c3[n] - 2*c3[n-1] + c3[n-2]
  always_comb begin
    c = $signed({3'b000, c1_q2})
      + $signed({3'b000, c2_q1}) - $signed({3'b000, c2_q2})
      + $signed({3'b000, c3_q})  - $signed({2'b00, c3_q1, 1'b0}) + $signed({3'b000, c3_q2});
  end

endmodule

`default_nettype wire
