// tb_pfd_rnm -- the vector PFD alone (tests/test_pfd_rnm.py): four pfd_rnm slices on one reference, sharing one
// pfd_reset_rnm, as pll_rnm wires them. Reference rising edges at 10 ns + k T (T = 1 / f_ref_hz of +params=,
// k = 0 .. cycles-1, high for T/2); channel i's rising edges at 10 ns + k T + off_i (high for 2 ns), where off_i
// is +off<i>_s= (default +off_s=, default 0), and with +late=I channel I's first edge is at k = 1 (a reference
// period late); the pump node is held at +cp_v= V. Prints (`name = number`, s) every pulse n = 0, 1, ... of slice
// i: up_rise_s_<i>_<n>, up_fall_s_<i>_<n>, dn_rise_s_<i>_<n>, dn_fall_s_<i>_<n>; the shared reset's starts
// reset_s_<n>; up_width_s and dn_width_s of slice 0's first pulses; assertion_failures (checks judged).
`timescale 1ns / 1fs

module tb_pfd_rnm;
  import rnm_pkg::*;

  logic ref_in = 1'b0;
  logic fb [4];
  real  v_cp_v;
  logic up [4], upb [4], dn [4], dnb [4], rdyn [4];
  logic rn, rst;
  real  off_ns [4];
  real  t_ref_ns;
  int   cycles, late;
  bit   ready = 1'b0;
  real  up_r [4][$], up_f [4][$], dn_r [4][$], dn_f [4][$];
  real  resets [$];

  for (genvar i = 0; i < 4; i++) begin : g_slice
    pfd_rnm dut (.ref_in, .fb(fb[i]), .up(up[i]), .upb(upb[i]), .dn(dn[i]), .dnb(dnb[i]), .rdyn(rdyn[i]), .rn,
                 .rst, .v_cp_v);
    always @(posedge up[i]) up_r[i].push_back($realtime / 1e9);
    always @(negedge up[i]) up_f[i].push_back($realtime / 1e9);
    always @(posedge dn[i]) dn_r[i].push_back($realtime / 1e9);
    always @(negedge dn[i]) dn_f[i].push_back($realtime / 1e9);
    initial begin
      int k0;
      fb[i] = 1'b0;
      wait (ready);
      k0 = (late == i) ? 1 : 0;
      for (int k = k0; k < cycles; k++) begin
        #(10.0 + k * t_ref_ns + off_ns[i] - $realtime);
        fb[i] = 1'b1;
        #2;
        fb[i] = 1'b0;
      end
    end
  end

  pfd_reset_rnm u_rst (.rdyn0(rdyn[0]), .rdyn1(rdyn[1]), .rdyn2(rdyn[2]), .rdyn3(rdyn[3]), .rn, .rst);

  always @(posedge rst) resets.push_back($realtime / 1e9);

  initial begin
    real off;
    v_cp_v = plus_real("cp_v", 0.9);
    off = plus_real("off_s", 0.0);
    for (int i = 0; i < 4; i++) off_ns[i] = plus_real($sformatf("off%0d_s", i), off) * 1e9;
    cycles = plus_int("cycles", 1);
    late = plus_int("late", -1);
    t_ref_ns = 1e9 / get("f_ref_hz");
    if (cycles < 1 || late < -1 || late > 3) $fatal(1, "tb_pfd_rnm: +cycles= at least 1, +late= -1..3");
    for (int i = 0; i < 4; i++)
      if (!(off_ns[i] > -2.5 && off_ns[i] < 2.5)) $fatal(1, "tb_pfd_rnm: +off%0d_s= must lie within 2.5 ns", i);
    checks_on = 1'b1;
    #1;
    ready = 1'b1;
  end

  initial begin
    wait (ready);
    for (int k = 0; k < cycles; k++) begin
      #(10.0 + k * t_ref_ns - $realtime);
      ref_in = 1'b1;
      #(0.5 * t_ref_ns);
      ref_in = 1'b0;
    end
    #(0.5 * t_ref_ns);
    for (int i = 0; i < 4; i++) begin
      foreach (up_r[i][n]) $display("up_rise_s_%0d_%0d = %.12e", i, n, up_r[i][n]);
      foreach (up_f[i][n]) $display("up_fall_s_%0d_%0d = %.12e", i, n, up_f[i][n]);
      foreach (dn_r[i][n]) $display("dn_rise_s_%0d_%0d = %.12e", i, n, dn_r[i][n]);
      foreach (dn_f[i][n]) $display("dn_fall_s_%0d_%0d = %.12e", i, n, dn_f[i][n]);
    end
    foreach (resets[n]) $display("reset_s_%0d = %.12e", n, resets[n]);
    if (up_r[0].size() > 0 && up_f[0].size() > 0) $display("up_width_s = %.9e", up_f[0][0] - up_r[0][0]);
    if (dn_r[0].size() > 0 && dn_f[0].size() > 0) $display("dn_width_s = %.9e", dn_f[0][0] - dn_r[0][0]);
    print_failures();
    $finish;
  end
endmodule
