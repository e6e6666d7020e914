// ustapll_lock -- lock and loss-of-lock detector: a frequency window by exact edge counting and a
// phase criterion from the lead edge's sample of the reference.
//
// Method
//   Count. delta_i (ustapll_divcnt) is the number of divided-VCO (clk_div, the lead edge) rising
//   edges between two falling edges of clk_ref. A reference cycle's count is good when it is
//   EXACTLY 1. At lock the lead rises 1 to 1.75 VCO periods before the reference's rising edge
//   t_ref (ustapll_logic.sv, the timing of ratio and sel), at least 2.8 ns from either falling edge
//   that samples the count (5 ns less 1.75 VCO periods at 0.80 GHz), so every cycle counts one.
//   Phase. The lead's rising edge samples the reference itself (ph_meta_q, a flop of the clk_div
//   domain clocked by the lead at the top's clk_div_b pin, clk_div_b_i, whose D is the reference at
//   the top's clk_ref_p pin, clk_ref_p_i: the same lead and reference as clk_div and clk_ref, on the
//   pins that the flow leaves without a clock tree, so that the sample compares the two pins' edges
//   and not one tree's delay against the other's), a second flop takes it against metastability (ph_sync_q), and the
//   result is stretched over two lead edges (ph_bad_q = this sample OR the one before), so that
//   one bad lead edge holds ph_bad_q for two lead periods (20 ns at lock), two reference periods:
//   the clk_ref domain's two-flop synchroniser (ph_r1_q, ph_r2_q) samples it at least once away
//   from its edges, so it cannot miss it. A sample is 0 (good) when the lead rises while clk_ref
//   is low, in the half period before t_ref; it is 1 when the lead rises in the high half. With
//   phase_en_i = 0 (step 1, below) the phase is not judged.
//   Window. A reference cycle is good when its count is exactly 1 and (phase_en_i = 1) the phase
//   flag ph_r2_q is 0. lock rises after LockWin consecutive good cycles (a whole frequency window:
//   its count is then exactly LockWin and every lead edge of it met the phase criterion); any cycle
//   that is not good restarts the window, and when lock = 1 it clears lock at once and sets lol.
//   lol = 1 (sticky) is cleared only by lol_clear_i (the top drives it from reset, the
//   synchronised reset release, ctrl bit 6 lol_clear and ctrl bit 7 restart); a violation at the
//   same edge as lol_clear_i sets it. clear_i (ctrl restart, the sequencer's release of the loop,
//   the synchronised reset release) restarts the window and clears lock, and leaves lol as it is.
//   The sequencer (ustapll_seq.sv) recalibrates when lock falls in LOCKED.
// Frequency window (design arithmetic, f_ref = 100 MHz, T_ref = 10 ns, LockWin = W = 1024)
//   A lead at f_ref (1 + e) moves by e T_ref a cycle against the reference. The count alone: a
//   W-cycle window holds W (1 + e) edges within one, so for |e| >= 1/W (977 ppm) at least one
//   cycle of every W counts 0 or 2 (runs of at most W - 1 good cycles): every such error is
//   caught, 1000 ppm among them. The phase alone: at most 5 ns / (|e| T_ref) lead edges in a row
//   rise in the 5 ns low half, W for |e| = 1/(2W) (488 ppm) and fewer above, and the stretch
//   leaves one lead period fewer of good flag (W - 1 periods, W - 1 reference cycles at most), so
//   |e| >= 1/(2W) never gives W good cycles. A smaller error can lock, and drops lock (lol) once
//   the phase has walked out of the window.
// Phase window (design arithmetic on the header figures of ustapll_logic.sv, the model's ideal
//   edges; e = mean channel edge minus t_ref, T_vco the VCO period; the lead rises d = 1 to 1.75
//   T_vco before the mean channel edge, d by the number of lagging channels)
//   A lead edge is good for e in [d - 5 ns, d): for every sel pattern within [-(5 ns - 1.75 T_vco),
//   +1 T_vco), and never outside [-(5 ns - 1 T_vco), +1.75 T_vco):
//                 always good            never good outside     ratio/sel window (header)
//     0.800 GHz   -2.81 .. +1.25 ns      -3.75 .. +2.19 ns      -1.5 .. +1.0 ns
//     0.933 GHz   -3.13 .. +1.07 ns      -3.93 .. +1.88 ns      about -2.1 .. +1.6 ns
//     1.067 GHz   -3.36 .. +0.94 ns      -4.06 .. +1.64 ns      -2.4 .. +2.0 ns
//   (0.933 GHz ratio/sel window: lag falls by t_ref + 3.4 ns, so +1.6 ns; the ratio's deadline,
//   one VCO period before the ck edge of the next lead at t_ref + 8.0 ns plus the 0.15 ns that the
//   header's deadlines at 0.80 and 1.067 GHz hold, t_ref + 7.1 ns, so about -2.1 ns.)
//   The early side (e < 0) of the criterion is WIDER than the ratio/sel window at every bin (by
//   1.3 to 2.25 ns at 0.80 GHz, 1.0 to 1.8 ns at 0.933 GHz, 1.0 to 1.7 ns at 1.067 GHz): lock = 1
//   does not by itself say that ratio meets the divider's deadline. The late side (e > 0) is
//   wider than the sel window at 0.80 GHz (by 0.25 to 1.19 ns), between 0.53 ns inside and 0.28 ns
//   outside it at 0.933 GHz (by the sel pattern), and inside it at 1.067 GHz (by 0.36 to 1.06
//   ns). Lock says that no lead edge of the last W cycles rose in the reference's high half and
//   that no cycle slipped.
//   The early side admits a mean channel offset of a quarter reference period (-2.5 ns), where
//   PFD slices paired with different reference edges (three against one) would balance; the loop
//   does not hold such a pairing, as the four slices share one reset (analog/pfd_reset.sp, the
//   pairing bench benches/pump/pairing.py), and the criterion keeps its width.
//   Other criteria with the two clocks: the lead's FALLING edge (2 or 3 VCO periods after its
//   rising edge, by the ratio's parity) sampling clk_ref as well, a 1 required there, would bound
//   the early side at -(2 - d) T_vco, -0.27 ns at 9.3 for an even ratio with three lagging
//   channels, inside the loop's own excursion at lock with a reference tone on top (e from -0.26
//   to +0.40 ns at 9.3: a cold run of the model, python/ustapll/rnm.py, on
//   benches/logic/model_params_tt.txt, development run; the model bench's tones are 200 ps);
//   clk_ref's falling edge sampling the lead sees only the lead's 2-to-3-VCO-period high time,
//   5 ns away from t_ref. Neither was taken.
//   Step 1 (phase_en_i = 0, the register's step bit at 0): the divider's ratio moves by c = -3..+4
//   whole VCO periods a cycle, and the lead by up to +-2 VCO periods (-3.03 to +0.84 ns from
//   t_ref at lock at N + alpha = 9.3, alpha = 1228/4093: the same kind of run): its edges cross
//   t_ref at lock, so at step 1 the detector judges the count only (sel stays 0000 there).
// Timing
//   Detection: lock rises at the LockWin-th falling edge of clk_ref after the clear_i edge when the
//   lead was locked through it (the synchronisers already hold good values): 10.24 us. A bad lead
//   edge sets ph_bad_q two lead edges later, and lock falls at the third falling edge of clk_ref
//   after that, 4 to 5 reference cycles after the bad edge; a slipped count shows 2 to 3 cycles
//   after the slip (ustapll_divcnt.sv).
//   clk_div domain: RISING edge of clk_div (the lead), flops ph_meta_q (clock clk_div_b_i, D = clk_ref_p_i), ph_sync_q
//   (held at 1, bad, while run_div_i = 0), ph_last_q and ph_bad_q (no hold: they follow
//   ph_sync_q's 1s). clk_ref domain: FALLING edge of clk_ref, flops ph_r1_q, ph_r2_q, cyc_q, lock,
//   lol; ph_r1_q and ph_r2_q need no hold at the reset release, as ph_bad_q stays 1 until several
//   lead edges after run_div_i rises. Asynchronous active-low reset rst_ni (the phase flops to 1,
//   lock = 0, lol = 0). The crossings (the reference at ph_meta_q's D, ph_bad_q into ph_r1_q) are
//   asynchronous by design: the flow's constraints name both.
//   The phase criterion's edges move by the reference's delay from the clk_ref pin to ph_meta_q's
//   D less the lead's from the clk_div pin to ph_meta_q's clock pin; the late side's margin at
//   lock is d - e (at least 0.59 ns over cold runs at N + alpha 8, 9.3 and 10 + 2/3 and at
//   alpha = 819/4093, the same kind of run), so that difference must stay well inside it.
`timescale 1ns / 1ps
`default_nettype none

module ustapll_lock #(
    parameter int LockWin = 1024
) (
    input  logic       clk_ref,
    input  logic       clk_ref_p_i,     // the same reference, at its untreed pin: the phase sample's D
    input  logic       clk_div,
    input  logic       clk_div_b_i,     // the same lead, at its untreed pin: the phase sample's clock
    input  logic       rst_ni,
    input  logic       run_div_i,
    input  logic       clear_i,
    input  logic       lol_clear_i,
    input  logic       phase_en_i,
    input  logic [2:0] delta_i,
    output logic       lock,
    output logic       lol
);

  localparam int CW = $clog2(LockWin);   // good cycles so far, 0..LockWin-1

  // ---------------------------------------------------------------- clk_div domain: the sample
  logic ph_meta_q, ph_sync_q, ph_last_q, ph_bad_q;

  // ph_meta_q has no hold: its D is the reference straight from the pin (no gate in the
  // crossing), and it is a synchroniser's first flop, free to go metastable at any edge, the
  // reset release's too.
  always_ff @(posedge clk_div_b_i or negedge rst_ni) begin
    if (!rst_ni) ph_meta_q <= 1'b1;
    else         ph_meta_q <= clk_ref_p_i;   // 1: the lead rose while the reference was high
  end

  // Only ph_sync_q is held while run_div_i = 0: ph_last_q and ph_bad_q then take 1s from it, so
  // their D equals their reset value at the release and they need no hold (none in their paths).
  always_ff @(posedge clk_div or negedge rst_ni) begin
    if (!rst_ni)         ph_sync_q <= 1'b1;
    else if (!run_div_i) ph_sync_q <= 1'b1;
    else                 ph_sync_q <= ph_meta_q;
  end

  always_ff @(posedge clk_div or negedge rst_ni) begin
    if (!rst_ni) begin
      ph_last_q <= 1'b1;
      ph_bad_q  <= 1'b1;
    end else begin
      ph_last_q <= ph_sync_q;
      ph_bad_q  <= ph_sync_q | ph_last_q;    // stretched over two lead edges
    end
  end

  // ---------------------------------------------------------------- clk_ref domain: the window
  logic          ph_r1_q, ph_r2_q;
  logic [CW-1:0] cyc_q;
  logic          good;

  assign good = (delta_i == 3'd1) && !(phase_en_i && ph_r2_q);

  always_ff @(negedge clk_ref or negedge rst_ni) begin
    if (!rst_ni) begin
      ph_r1_q <= 1'b1;
      ph_r2_q <= 1'b1;
      cyc_q   <= '0;
      lock    <= 1'b0;
      lol     <= 1'b0;
    end else begin
      ph_r1_q <= ph_bad_q;                   // no hold: ph_bad_q is 1 through the reset release
      ph_r2_q <= ph_r1_q;
      if (lol_clear_i) lol <= 1'b0;
      if (clear_i) begin
        cyc_q <= '0;
        lock  <= 1'b0;
      end else if (!good) begin
        cyc_q <= '0;
        if (lock) lol <= 1'b1;
        lock  <= 1'b0;
      end else if (cyc_q == CW'(LockWin - 1)) begin
        lock  <= 1'b1;                       // cyc_q stays at LockWin - 1 while the cycles are good
      end else begin
        cyc_q <= cyc_q + CW'(1);
      end
    end
  end

endmodule

`default_nettype wire
