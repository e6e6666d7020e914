// tb_reset_icarus -- four-state reset check of ustapll_logic in Icarus Verilog.
//
// Run: make -f mk/rtl.mk test-rtl-icarus (also the logic bench, benches/logic/run.py). Every
// register starts unknown (X) in Icarus. Two instances: the product default (dut, ModeRst = 3:
// calibration) and the manual start of the loop bench (dut_man, ModeRst = 0, BandRst = 5,
// PresetCodeRst = 3'b000). Checks:
//   (x) before the first reset the outputs ARE unknown (so the check can see X);
//   (a) 1 ns after rst_n falls, before any clock edge, no output bit is unknown and the outputs
//       are the documented reset values (fbyp = 1 in both);
//   (b) no unknown output during reset with clk_ref and clk_div running;
//   (c) no unknown output over 2800 reference cycles after the release with clk_div running
//       (dut goes through its whole calibration: bias, band search, gain, trim, release), with
//       register writes, a restart and a change of mode.
// unknown_bits counts, over (a) to (c), the output bits (28 a instance) that were ever unknown
// at a check (every output change and every reference edge); printed as
// "reset_unknown_outputs = N". Prints "N passed, M failed" last and exits non-zero ($fatal) on a
// failure.
`timescale 1ns / 1ps
`default_nettype none

module tb_reset_icarus;

  logic       clk_ref = 1'b0, clk_div = 1'b0, rst_n = 1'b1, reg_we = 1'b0;
  logic [3:0] reg_addr = 4'd0;
  logic [7:0] reg_wdata = 8'd0;
  wire  [3:0] ratio, sel, band, cptrim, m_ratio, m_sel, m_band, m_cptrim;
  wire  [1:0] kvco, m_kvco;
  wire  [2:0] preset, m_preset;
  wire        en, fbyp, lock, lol, cal_done, cal_fail, ratio_sat;
  wire        m_en, m_fbyp, m_lock, m_lol, m_cal_done, m_cal_fail, m_ratio_sat;

  ustapll_logic dut (
      .clk_ref(clk_ref), .clk_div(clk_div), .rst_n(rst_n), .reg_we(reg_we), .reg_addr(reg_addr),
      .reg_wdata(reg_wdata), .ratio(ratio), .sel(sel), .band(band), .kvco(kvco), .cptrim(cptrim),
      .preset(preset), .en(en), .fbyp(fbyp), .lock(lock), .lol(lol), .cal_done(cal_done),
      .cal_fail(cal_fail), .ratio_sat(ratio_sat)
  );

  ustapll_logic #(.ModeRst(2'd0), .BandRst(4'd5), .PresetCodeRst(3'b000)) dut_man (
      .clk_ref(clk_ref), .clk_div(clk_div), .rst_n(rst_n), .reg_we(reg_we), .reg_addr(reg_addr),
      .reg_wdata(reg_wdata), .ratio(m_ratio), .sel(m_sel), .band(m_band), .kvco(m_kvco),
      .cptrim(m_cptrim), .preset(m_preset), .en(m_en), .fbyp(m_fbyp), .lock(m_lock), .lol(m_lol),
      .cal_done(m_cal_done), .cal_fail(m_cal_fail), .ratio_sat(m_ratio_sat)
  );

  wire [27:0] outs   = {fbyp, ratio_sat, cal_fail, cal_done, lol, lock, en, preset, cptrim, kvco,
                        band, sel, ratio};
  wire [27:0] m_outs = {m_fbyp, m_ratio_sat, m_cal_fail, m_cal_done, m_lol, m_lock, m_en, m_preset,
                        m_cptrim, m_kvco, m_band, m_sel, m_ratio};
  wire [55:0] all_outs = {m_outs, outs};

  always #5 clk_ref = ~clk_ref;
  always #1.3 clk_div = ~clk_div;   // VCO/4 during calibration: about 385 MHz

  integer n_pass = 0, n_fail = 0;
  bit     ok;
  logic [55:0] ever_unknown = '0;

  task automatic report(input string name, input bit pass);
    if (pass) begin n_pass = n_pass + 1; $display("PASS %s", name); end
    else      begin n_fail = n_fail + 1; $display("FAIL %s", name); end
  endtask

  task automatic wr(input logic [3:0] a, input logic [7:0] d);
    @(posedge clk_ref);
    reg_we <= 1'b1; reg_addr <= a; reg_wdata <= d;
    @(posedge clk_ref);
    reg_we <= 1'b0;
  endtask

  function automatic integer popcount56(input logic [55:0] v);
    integer n = 0;
    for (int i = 0; i < 56; i++) if (v[i] === 1'b1) n = n + 1;
    return n;
  endfunction

  // unknown bits, over the armed interval
  bit armed = 1'b0;
  always @(all_outs or posedge clk_ref or negedge clk_ref)
    if (armed)
      for (int i = 0; i < 56; i++)
        if (all_outs[i] !== 1'b0 && all_outs[i] !== 1'b1) ever_unknown[i] = 1'b1;

  integer n_during, n_after;

  initial begin
    #0.5 ok = $isunknown(outs) && $isunknown(m_outs);   // before reset: registers are X
    report("(x) outputs are unknown before the first reset (the check can see X)", ok);
    #0.5 rst_n = 1'b0;                    // t = 1 ns, no clock edge before 5 ns
    #1 armed = 1'b1;
    #0.01;
    ok = !$isunknown(all_outs) &&
         outs == {1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b1, 3'b010, 4'd8, 2'd2, 4'd8, 4'd0, 4'd9} &&
         m_outs == {1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b1, 3'b000, 4'd8, 2'd2, 4'd5, 4'd0, 4'd9};
    report("(a) asynchronous reset gives the documented values with no clock edge", ok);
    #40 n_during = popcount56(ever_unknown);
    report("(b) no unknown output during reset with the clocks running", n_during == 0);
    rst_n = 1'b1;
    repeat (2300) @(posedge clk_ref);     // the whole calibration of dut (about 2130 cycles)
    ok = cal_done || cal_fail;            // it ends one way or the other (clk_div is not locked)
    wr(4'h6, 8'h2B);
    wr(4'h0, 8'd38);
    wr(4'h5, 8'b1000_1001);               // restart in manual mode
    repeat (200) @(posedge clk_ref);
    wr(4'h5, 8'b1000_1111);               // restart in mode 3
    repeat (300) @(posedge clk_ref);
    armed = 1'b0;
    n_after = popcount56(ever_unknown);
    report("(c) no unknown output over 2800 cycles after release (calibration, writes, restarts)",
           n_after == 0 && ok);
    $display("reset_unknown_outputs = %0d", n_after);
    $display("%0d passed, %0d failed", n_pass, n_fail);
    if (n_fail != 0) $fatal(1, "reset check failed");
    $finish;
  end

endmodule

`default_nettype wire
