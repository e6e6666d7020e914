// pfd_reset_rnm -- real-number model of analog/pfd_reset.sp, the shared reset of the vector PFD's four slices.
//
// Ports (analog/pfd_reset.sp: vdd vss rdyn0 rdyn1 rdyn2 rdyn3 rn rst): rdyn<i> slice i's ready output (low
// while both of its halves are high, model/pfd_rnm.sv); rn the active-low reset of all four slices, rst its
// complement.
// Function: once all four rdyn are low (every slice has both halves high: the last of the five edges, the
// reference and the four channels, has come), rn falls and rst rises after the reset delay td; the slices
// clear their outputs at that instant (each with its own stretch, pfd_rnm), and rn and rst return once every
// slice has left its ready state (all four rdyn high again). The circuit releases at the first slice's rdyn; in the
// model every slice clears at the reset's start, so that is the same instant, and waiting for all four keeps any
// slice from missing the reset.
// Reset delay: td = pfd_reset_delay_s, the measured time from the last edge to the outputs falling (the UP/DN
// overlap of a slice at zero offset in benches/model/pfd_tran.sp, python/ustapll/measure.py). The whole of it
// sits here: the slice's rdyn and its response to the reset act at once, so that the outputs fall td after
// the last edge as measured. The reset's own width (the circuit's clearing time) is not in the parameter file:
// in the model the reset lasts until every slice's outputs are low (a stretched half falls up to its stretch
// after the reset's start, and the slice holds its rdyn low until then), and an edge lost "during the reset" is
// one that comes in that time or while its half is still high.
// Assertions: the reset delay is positive and below half a reference period (at time 0, fatal); no slice
// leaves its ready state between the last edge and the reset (a slice cannot clear without the reset).
`timescale 1ns / 1fs

module pfd_reset_rnm (
    input  logic rdyn0,
    input  logic rdyn1,
    input  logic rdyn2,
    input  logic rdyn3,
    output logic rn = 1'b1,
    output logic rst = 1'b0
);
  import rnm_pkg::*;

  real  td_s;
  logic all_ready, none_ready;

  assign all_ready = !(rdyn0 || rdyn1 || rdyn2 || rdyn3);
  assign none_ready = rdyn0 && rdyn1 && rdyn2 && rdyn3;

  initial begin
    td_s = get("pfd_reset_delay_s");
    if (!(td_s > 0.0 && td_s < 0.5 / get("f_ref_hz")))
      $fatal(1, "pfd_reset_rnm: reset delay %g s out of range (0 .. half a reference period)", td_s);
  end

  always @(posedge all_ready) begin
    #(td_s * 1e9);
    if (bad(all_ready)) fail("pfd_reset", "a slice left its ready state before the shared reset");
    rn = 1'b0; rst = 1'b1;
    wait (none_ready);
    rn = 1'b1; rst = 1'b0;
  end

endmodule
