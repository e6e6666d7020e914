// tb_pfd_rnm -- one pfd_rnm slice alone (tests/test_pfd_rnm.py): a reference edge at 10 ns, the channel edge
// +off_s= after it, the pump node held at +cp_v= V; prints the UP and DN pulse widths (`name = number`, s).
`timescale 1ns / 1fs

module tb_pfd_rnm;
  import rnm_pkg::*;

  logic ref_in = 1'b0, fb = 1'b0;
  real  v_cp_v;
  logic up, upb, dn, dnb;
  real  t_up_r, t_up_f, t_dn_r, t_dn_f;

  pfd_rnm dut (.ref_in, .fb, .v_cp_v, .up, .upb, .dn, .dnb);

  always @(posedge up) t_up_r = $realtime;
  always @(negedge up) t_up_f = $realtime;
  always @(posedge dn) t_dn_r = $realtime;
  always @(negedge dn) t_dn_f = $realtime;

  initial begin
    real off_ns;
    v_cp_v = plus_real("cp_v", 0.9);
    off_ns = plus_real("off_s", 0.0) * 1e9;
    #10;
    if (off_ns >= 0.0) begin
      ref_in = 1'b1; #(off_ns); fb = 1'b1;
    end else begin
      fb = 1'b1; #(-off_ns); ref_in = 1'b1;
    end
    #20;
    $display("up_width_s = %.9e", (t_up_f - t_up_r) / 1e9);
    $display("dn_width_s = %.9e", (t_dn_f - t_dn_r) / 1e9);
    $finish;
  end
endmodule
