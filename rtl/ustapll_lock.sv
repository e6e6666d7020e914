// ustapll_lock -- lock and loss-of-lock detector by counting divider edges.
//
// Method
//   clk_div (the divider's lead edge) clocks a 3-bit Gray counter (rising edge). The clk_ref
//   domain (FALLING edge) samples it through two flip-flops, converts it to binary and adds the
//   change since the previous sample (mod 8) to a window count. A window is WIN reference cycles.
//   At the end of a window the count is good when |count - WIN| <= TOL, i.e. the divided
//   frequency equals the reference within TOL/WIN (defaults 64 and 1: 1.6 %).
//   lock = 1 after LOCK_WINDOWS consecutive good windows; a bad window clears lock.
//   lol  = 1 (sticky) when a bad window follows lock = 1; cleared by reset, by ctrl bit 6
//   (lol_clear) or by a loop restart (ctrl bit 7), which also restarts the window.
//   Sampling on the falling edge keeps half a reference period between the lead edge (near the
//   rising edge at lock) and the sample. A frequency error is seen correctly while clk_div stays
//   below 7 edges per reference cycle (3-bit Gray count). The detector sees frequency, not phase.
//   Detection time: LOCK_WINDOWS*WIN reference cycles after the frequency is right (128 cycles,
//   1.28 us, when clk_div already runs at a restart). After rst_n the first window counts short
//   (the Gray counter is held in reset and the synchronizer adds two samples: a Verilator run
//   counted 61 of 64), so a loop that is locked from the start shows lock after LOCK_WINDOWS+1
//   windows: 1.935 us after rst_n rose in the ngspice d_cosim check deck (see rtl/cosim).
// Reset: asynchronous active-low rst_n in both domains; lock = 0 and lol = 0 after reset.
`timescale 1ns / 1ps
`default_nettype none

module ustapll_lock #(
    parameter int WIN          = 64,
    parameter int TOL          = 1,
    parameter int LOCK_WINDOWS = 2
) (
    input  logic clk_ref,
    input  logic clk_div,
    input  logic rst_n,
    input  logic restart,
    input  logic lol_clear,
    output logic lock,
    output logic lol
);

  localparam int WW = $clog2(WIN + 8) + 1;   // window count width
  localparam int CW = $clog2(WIN);           // cycle counter width
  localparam int LW = $clog2(LOCK_WINDOWS + 1);

  // clk_div domain: Gray counter.
  logic [2:0] bin_div_q, gray_div_q;
  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      bin_div_q  <= 3'd0;
      gray_div_q <= 3'd0;
    end else begin
      bin_div_q  <= bin_div_q + 3'd1;
      gray_div_q <= (bin_div_q + 3'd1) ^ ((bin_div_q + 3'd1) >> 1);
    end
  end

  // clk_ref domain.
  logic [2:0]    sync1_q, sync2_q, prev_bin_q, bin_now;
  logic [2:0]    delta;
  logic [WW-1:0] count_q, count_next;
  logic [CW-1:0] cyc_q;
  logic [LW-1:0] good_q;
  logic          good;

  assign bin_now[2]  = sync2_q[2];
  assign bin_now[1]  = sync2_q[2] ^ sync2_q[1];
  assign bin_now[0]  = sync2_q[2] ^ sync2_q[1] ^ sync2_q[0];
  assign delta       = bin_now - prev_bin_q;
  assign count_next  = count_q + WW'(delta);
  assign good        = (count_next >= WW'(WIN - TOL)) && (count_next <= WW'(WIN + TOL));

  always_ff @(negedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      sync1_q    <= 3'd0;
      sync2_q    <= 3'd0;
      prev_bin_q <= 3'd0;
      count_q    <= '0;
      cyc_q      <= '0;
      good_q     <= '0;
      lock       <= 1'b0;
      lol        <= 1'b0;
    end else begin
      sync1_q    <= gray_div_q;
      sync2_q    <= sync1_q;
      prev_bin_q <= bin_now;
      if (restart) begin
        count_q <= '0;
        cyc_q   <= '0;
        good_q  <= '0;
        lock    <= 1'b0;
        lol     <= 1'b0;
      end else begin
        if (lol_clear) lol <= 1'b0;
        if (cyc_q == CW'(WIN - 1)) begin
          cyc_q   <= '0;
          count_q <= '0;
          if (good) begin
            if (good_q >= LW'(LOCK_WINDOWS - 1)) begin
              lock   <= 1'b1;
              good_q <= LW'(LOCK_WINDOWS);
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
          count_q <= count_next;
        end
      end
    end
  end

endmodule

`default_nettype wire
