// ustapll_lock -- lock and loss-of-lock detector by counting divider edges.
//
// Method
//   delta_i (ustapll_divcnt) is the number of divided-VCO (clk_div) rising edges seen in each
//   reference cycle. A window is LockWin reference cycles (FALLING edges of clk_ref). At the end
//   of a window the window is good when its count is EXACTLY LockWin, i.e. one divider edge for
//   every reference cycle; any other count is bad.
//   lock = 1 after LockWindows consecutive good windows; any bad window clears lock at once.
//   lol  = 1 (sticky) when a bad window follows lock = 1; cleared only by lol_clear_i (the top
//   drives it from reset, the synchronised reset release, ctrl bit 6 lol_clear and ctrl bit 7
//   restart). clear_i (ctrl restart, the sequencer's release of the loop, the synchronised reset
//   release) restarts the window and clears lock, and leaves lol as it is.
//   A frequency error of e gives a count of LockWin*(1 +- e) on average: every error of more than
//   1/LockWin (1.6 % at 64) fails every window, and a smaller one lets the phase slip by a whole
//   divider period within 1/e reference cycles, which makes a window count one edge more or less.
//   At lock the lead edge sits near the rising edge of clk_ref and is sampled half a reference
//   period away (falling edge), so the count of a locked loop is exactly LockWin in every window.
//   The detector sees frequency and cycle slips, not a phase error that stays within one period.
//   Detection time: LockWindows*LockWin reference cycles after clear_i (128 cycles, 1.28 us at
//   the defaults) when the loop is locked through the restart.
// Timing: FALLING edge of clk_ref; asynchronous active-low reset rst_ni; lock = 0, lol = 0 after
//   reset.
`timescale 1ns / 1ps
`default_nettype none

module ustapll_lock #(
    parameter int LockWin     = 64,
    parameter int LockWindows = 2
) (
    input  logic       clk_ref,
    input  logic       rst_ni,
    input  logic       clear_i,
    input  logic       lol_clear_i,
    input  logic [2:0] delta_i,
    output logic       lock,
    output logic       lol
);

  localparam int WW = $clog2(7 * LockWin + 1);   // window count width
  localparam int CW = $clog2(LockWin);           // cycle counter width
  localparam int LW = $clog2(LockWindows + 1);

  logic [WW-1:0] count_q, count_d;
  logic [CW-1:0] cyc_q;
  logic [LW-1:0] good_q;
  logic          good;

  assign count_d = count_q + WW'(delta_i);
  assign good    = (count_d == WW'(LockWin));

  always_ff @(negedge clk_ref or negedge rst_ni) begin
    if (!rst_ni) begin
      count_q <= '0;
      cyc_q   <= '0;
      good_q  <= '0;
      lock    <= 1'b0;
      lol     <= 1'b0;
    end else if (clear_i) begin
      count_q <= '0;
      cyc_q   <= '0;
      good_q  <= '0;
      lock    <= 1'b0;
      if (lol_clear_i) lol <= 1'b0;
    end else begin
      if (lol_clear_i) lol <= 1'b0;
      if (cyc_q == CW'(LockWin - 1)) begin
        cyc_q   <= '0;
        count_q <= '0;
        if (good) begin
          if (good_q >= LW'(LockWindows - 1)) begin
            lock   <= 1'b1;
            good_q <= LW'(LockWindows);
          end else begin
            good_q <= good_q + LW'(1);
          end
        end else begin
          good_q <= '0;
          if (lock) lol <= 1'b1;
          lock <= 1'b0;
        end
      end else begin
        cyc_q   <= cyc_q + CW'(1);
        count_q <= count_d;
      end
    end
  end

endmodule

`default_nettype wire
