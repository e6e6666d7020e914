// tb_reset_icarus -- four-state reset check of ustapll_logic in Icarus Verilog.
//
// Run: make -f mk/rtl.mk test-rtl-icarus. Every register starts unknown (X) in Icarus; the test
// fails on any unknown or floating output (a) 1 ns after rst_n falls, before any clock edge,
// (b) during reset with clk_ref running, (c) over 300 reference cycles after release with
// clk_div running, register writes and a loop restart. It also fails if the outputs are not the
// documented reset values in (a), so a check that sees nothing cannot pass. Prints
// "N passed, M failed" last and exits non-zero ($fatal) on a failure.
`timescale 1ns / 1ps
`default_nettype none

module tb_reset_icarus;

  logic       clk_ref = 1'b0, clk_div = 1'b0, rst_n = 1'b1, reg_we = 1'b0;
  logic [3:0] reg_addr = 4'd0;
  logic [7:0] reg_wdata = 8'd0;
  wire  [3:0] ratio, sel, band, cptrim;
  wire  [1:0] kvco;
  wire  [2:0] preset;
  wire        en, lock, lol, cal_done, cal_fail;

  ustapll_logic dut (
      .clk_ref(clk_ref), .clk_div(clk_div), .rst_n(rst_n), .reg_we(reg_we), .reg_addr(reg_addr),
      .reg_wdata(reg_wdata), .ratio(ratio), .sel(sel), .band(band), .kvco(kvco), .cptrim(cptrim),
      .preset(preset), .en(en), .lock(lock), .lol(lol), .cal_done(cal_done), .cal_fail(cal_fail)
  );

  wire [25:0] outs = {cal_fail, cal_done, lol, lock, en, preset, cptrim, kvco, band, sel, ratio};

  always #5 clk_ref = ~clk_ref;
  always #5.2 clk_div = ~clk_div;   // near the reference frequency

  integer n_pass = 0, n_fail = 0, n_unknown = 0;
  bit     ok;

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

  // (c) monitor: any unknown output while armed.
  bit armed = 1'b0;
  always @(outs or posedge clk_ref) if (armed && $isunknown(outs)) n_unknown = n_unknown + 1;

  initial begin
    #0.5 ok = $isunknown(outs);           // before reset: registers are X in Icarus
    report("(x) outputs are unknown before the first reset (the check can see X)", ok);
    #0.5 rst_n = 1'b0;                    // t = 1 ns, no clock edge before 5 ns
    #1 ok = !$isunknown(outs) && outs == {1'b0, 1'b0, 1'b0, 1'b0, 1'b1, 3'b010, 4'd8, 2'd1,
                                           4'd8, 4'd0, 4'd9};
    report("(a) asynchronous reset gives the documented values with no clock edge", ok);
    armed = 1'b1;
    #40 report("(b) no unknown output during reset with the clock running", n_unknown == 0);
    rst_n = 1'b1;
    repeat (100) @(posedge clk_ref);
    wr(4'h6, 8'h2B);
    wr(4'h0, 8'd38);
    wr(4'h5, 8'b1000_1001);
    repeat (200) @(posedge clk_ref);
    armed = 1'b0;
    report("(c) no unknown output over 300 cycles after release, writes and a restart",
           n_unknown == 0);
    $display("%0d passed, %0d failed", n_pass, n_fail);
    if (n_fail != 0) $fatal(1, "reset check failed");
    $finish;
  end

endmodule

`default_nettype wire
