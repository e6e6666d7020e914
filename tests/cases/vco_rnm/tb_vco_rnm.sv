// tb_vco_rnm -- test bench of model/vco_rnm.sv alone (tests/test_vco_rnm.py; not a block). The oscillator's
// codes come from plusargs band=B (default 5) and kvco=K (default 2), its control voltage from vctrl_v=V
// (default 0.9); its bias comes on at 1 ns and the ring runs for 100 ns. Printed at the end (`name =
// number`): f_hz, the model's frequency at those codes and that voltage (freq_hz), and f_edges_hz, the
// ring's frequency from its rising edges after 11 ns (first to last).
`timescale 1ns / 1fs

module tb_vco_rnm;
  import rnm_pkg::*;

  real        vctrl_v = 0.9;
  real        ib_v2i_rel = 0.0;
  logic [1:0] kvco = 2'd2;
  logic [3:0] band = 4'd5;
  logic       fbyp = 1'b1;      // the curves' view (calibration); the model's frequency does not depend on it
  logic       ck, ckb;
  int         n_rise = 0;
  real        t_first = 0.0, t_last = 0.0;

  vco_rnm u_vco (.vctrl_v, .ib_v2i_rel, .kvco, .band, .fbyp, .ck, .ckb);

  always @(posedge ck)
    if (`RNM_NOW_S > 11e-9) begin
      if (n_rise == 0) t_first = `RNM_NOW_S;
      t_last = `RNM_NOW_S;
      n_rise++;
    end

  initial begin
    int  b, k;
    real v;
    if (!$value$plusargs("band=%d", b)) b = 5;
    if (!$value$plusargs("kvco=%d", k)) k = 2;
    if (!$value$plusargs("vctrl_v=%f", v)) v = 0.9;
    band = 4'(b);
    kvco = 2'(k);
    vctrl_v = v;
    #1;
    ib_v2i_rel = 1.0;
    #100;
    $display("f_hz = %.12e", u_vco.freq_hz(vctrl_v, b, k));
    $display("f_edges_hz = %.12e", real'(n_rise - 1) / (t_last - t_first));
    $finish;
  end

endmodule
