// ustapll_rst_sync -- reset-release synchronizer for one clock domain of the ustapll logic.
//
// Function
//   Two flip-flops in series, both cleared asynchronously by rst_ni (active low). After rst_ni
//   rises, run_o rises at the SECOND active clock edge: the first flop may go metastable when
//   rst_ni rises near an edge, and has one clock period to settle before the second samples it.
//   run_o = 0 holds the domain's registers at their reset values SYNCHRONOUSLY (it is ORed into
//   each register's synchronous clear), while rst_ni itself resets them ASYNCHRONOUSLY. So a reset
//   is applied at once, with no clock (asynchronous assert), and is released only at a clock edge
//   (synchronised deassert): when rst_ni's own release reaches a flop's reset pin, that flop is
//   still held at its reset value by run_o = 0, so its D input equals its Q and a release near a
//   clock edge cannot change its state.
//   The asynchronous path is rst_ni itself (not run_o) because a two-state simulator (Verilator,
//   also inside ngspice's d_cosim) starts every flop at 0: run_o is already 0 at time 0 and shows
//   no falling edge when rst_ni falls, so only rst_ni can apply the reset values before the first
//   clock edge.
//   FallingEdge = 1: the flops trigger on the falling edge of clk_i (the clk_ref domain of the
//   logic); 0: on the rising edge (the clk_div domain).
`timescale 1ns / 1ps
`default_nettype none

module ustapll_rst_sync #(
    parameter bit FallingEdge = 1'b0
) (
    input  logic clk_i,
    input  logic rst_ni,
    output logic run_o
);

  logic [1:0] sync_q;

  if (FallingEdge) begin : g_fall
    always_ff @(negedge clk_i or negedge rst_ni) begin
      if (!rst_ni) sync_q <= 2'b00;
      else         sync_q <= {sync_q[0], 1'b1};
    end
  end else begin : g_rise
    always_ff @(posedge clk_i or negedge rst_ni) begin
      if (!rst_ni) sync_q <= 2'b00;
      else         sync_q <= {sync_q[0], 1'b1};
    end
  end

  assign run_o = sync_q[1];

endmodule

`default_nettype wire
