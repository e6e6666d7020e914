// pll_rnm -- ustapll's real-number model: every analog block as its *_rnm model, assembled as
// analog/pll_core.sp assembles the transistor blocks, around the logic ustapll_logic (rtl/, the same
// RTL that the transistor loop co-simulates).
//
// Assembly (the blocks page): ref_in goes to four pfd_rnm slices, which share one reset (pfd_reset_rnm: rn and rst
// from the four slices' rdyn, as pll_core's xpfd<i> ... rdyn<i> rn rst and xpfdr rdyn0..3 rn rst); vco_rnm makes
// ck/ckb from vctrl with the band and gain codes and the bias's V2I reference; ck clocks mmd_rnm (ratio 4..15) and
// phase_sel_rnm, which makes lead and the four channels (sel picks lead or lag per channel); channel i's PFD
// drives pump slice i (a quarter of the current; the PFD reads cp's voltage for its measured charge table, the
// slice for its current); the four slice currents sum into cp, where lpf_rnm and the preset switches
// (vctrl_preset_rnm) act; bias_rnm gives the slices' reference from cptrim and turns everything off with en = 0;
// the logic's fbyp reaches vco_rnm, where it does not move the frequency (model/vco_rnm.sv). The logic takes
// clk_ref = clk_ref_b = ref_in and clk_div = clk_div_b = lead (but for the bench hook below).
// clk_buf (an inverter chain to the PHY) carries no loop function and is not modelled; ck is the
// output clock.
//
// Bench hook: lead_ext_on = 1 gives the logic's clk_div from lead_ext, a lead of the bench's own
// (benches/logic/tb_logic.sv drives it open-loop with a set frequency error or static phase to check
// the lock detector), instead of the model's lead; the loop itself runs on unchanged (its channels
// into the PFDs). 0 by default: clk_div = lead, as in analog/pll_core.sp.
// Parameters: the logic's reset values (KRst, FracRst, ModRst, BandRst, KvcoRst, CptrimRst, PresetCodeRst,
// PresetCyclesRst, ModeRst) pass to ustapll_logic unchanged; SliceUpRel<i> / SliceDnRel<i> are the pump slices'
// relative mismatch (0: every slice as measured).
// Assertions here: vctrl within the specification's 0.6..1.2 V window while the logic reports lock
// (checked at every reference edge); block assertions are in the blocks. Checks run while rst_n = 1.
`timescale 1ns / 1fs

module pll_rnm #(
    parameter logic [7:0]  KRst           = 8'd37,
    parameter logic [11:0] FracRst        = 12'd200,
    parameter logic [11:0] ModRst         = 12'd1000,
    parameter logic [3:0] BandRst         = 4'd8,
    parameter logic [1:0] KvcoRst         = 2'd2,
    parameter logic [3:0] CptrimRst       = 4'd8,
    parameter logic [2:0] PresetCodeRst   = 3'b010,
    parameter logic [7:0] PresetCyclesRst = 8'd4,
    parameter logic [1:0] ModeRst         = 2'd3,
    parameter real SliceUpRel0 = 0.0, parameter real SliceDnRel0 = 0.0,
    parameter real SliceUpRel1 = 0.0, parameter real SliceDnRel1 = 0.0,
    parameter real SliceUpRel2 = 0.0, parameter real SliceDnRel2 = 0.0,
    parameter real SliceUpRel3 = 0.0, parameter real SliceDnRel3 = 0.0
) (
    input  logic       ref_in,
    input  logic       rst_n,
    input  logic       reg_we,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic       ck,
    output logic       lead,
    output logic [3:0] ch,
    output logic [3:0] ratio,
    output logic [3:0] sel,
    output logic [3:0] band,
    output logic [1:0] kvco,
    output logic [3:0] cptrim,
    output logic [2:0] preset,
    output logic       en,
    output logic       fbyp,
    output logic       lock,
    output logic       lol,
    output logic       cal_done,
    output logic       cal_fail,
    output logic       ratio_sat,
    output real        vctrl_v,
    output real        v_cp_v
);
  import rnm_pkg::*;

  logic ckb, div;
  logic [3:0] up, upb, dn, dnb, rdyn;
  logic rn, rst;                // the PFD slices' shared reset (active low) and its complement
  real ib_v2i_rel, ib_cp0_a, ib_cp1_a, ib_cp2_a, ib_cp3_a;
  real i_cp0_a, i_cp1_a, i_cp2_a, i_cp3_a, i_cp_a;
  real g_hold_s, v_hold_v;

  bit   lead_ext_on = 1'b0;    // bench hook (header)
  logic lead_ext = 1'b0;
  logic clk_div_logic;
  assign clk_div_logic = lead_ext_on ? lead_ext : lead;

  ustapll_logic #(
      .KRst(KRst), .FracRst(FracRst), .ModRst(ModRst), .BandRst(BandRst), .KvcoRst(KvcoRst), .CptrimRst(CptrimRst), .PresetCodeRst(PresetCodeRst),
      .PresetCyclesRst(PresetCyclesRst), .ModeRst(ModeRst)
  ) u_logic (
      .clk_ref(ref_in), .clk_ref_b(ref_in), .clk_ref_p(ref_in), .clk_div(clk_div_logic), .clk_div_b(clk_div_logic), .rst_n, .reg_we, .reg_addr, .reg_wdata,
      .ratio, .sel, .band, .kvco, .cptrim, .preset, .en, .fbyp, .lock, .lol, .cal_done, .cal_fail, .ratio_sat
  );

  bias_rnm u_bias (
      .en, .cptrim, .ib_v2i_rel, .ib_cp0_a, .ib_cp1_a, .ib_cp2_a, .ib_cp3_a
  );

  vco_rnm u_vco (
      .vctrl_v, .ib_v2i_rel, .kvco, .band, .fbyp, .ck, .ckb
  );

  mmd_rnm u_mmd (.ck, .ratio, .div);

  phase_sel_rnm u_sel (.ck, .ckb, .div, .sel, .lead, .ch);

  pfd_rnm u_pfd0 (.ref_in, .fb(ch[0]), .up(up[0]), .upb(upb[0]), .dn(dn[0]), .dnb(dnb[0]), .rdyn(rdyn[0]), .rn, .rst,
                  .v_cp_v);
  pfd_rnm u_pfd1 (.ref_in, .fb(ch[1]), .up(up[1]), .upb(upb[1]), .dn(dn[1]), .dnb(dnb[1]), .rdyn(rdyn[1]), .rn, .rst,
                  .v_cp_v);
  pfd_rnm u_pfd2 (.ref_in, .fb(ch[2]), .up(up[2]), .upb(upb[2]), .dn(dn[2]), .dnb(dnb[2]), .rdyn(rdyn[2]), .rn, .rst,
                  .v_cp_v);
  pfd_rnm u_pfd3 (.ref_in, .fb(ch[3]), .up(up[3]), .upb(upb[3]), .dn(dn[3]), .dnb(dnb[3]), .rdyn(rdyn[3]), .rn, .rst,
                  .v_cp_v);
  pfd_reset_rnm u_pfdr (.rdyn0(rdyn[0]), .rdyn1(rdyn[1]), .rdyn2(rdyn[2]), .rdyn3(rdyn[3]), .rn, .rst);

  cp_slice_rnm #(.MismatchUpRel(SliceUpRel0), .MismatchDnRel(SliceDnRel0)) u_cp0 (
      .ib_a(ib_cp0_a), .up(up[0]), .upb(upb[0]), .dn(dn[0]), .dnb(dnb[0]), .v_out_v(v_cp_v), .i_out_a(i_cp0_a));
  cp_slice_rnm #(.MismatchUpRel(SliceUpRel1), .MismatchDnRel(SliceDnRel1)) u_cp1 (
      .ib_a(ib_cp1_a), .up(up[1]), .upb(upb[1]), .dn(dn[1]), .dnb(dnb[1]), .v_out_v(v_cp_v), .i_out_a(i_cp1_a));
  cp_slice_rnm #(.MismatchUpRel(SliceUpRel2), .MismatchDnRel(SliceDnRel2)) u_cp2 (
      .ib_a(ib_cp2_a), .up(up[2]), .upb(upb[2]), .dn(dn[2]), .dnb(dnb[2]), .v_out_v(v_cp_v), .i_out_a(i_cp2_a));
  cp_slice_rnm #(.MismatchUpRel(SliceUpRel3), .MismatchDnRel(SliceDnRel3)) u_cp3 (
      .ib_a(ib_cp3_a), .up(up[3]), .upb(upb[3]), .dn(dn[3]), .dnb(dnb[3]), .v_out_v(v_cp_v), .i_out_a(i_cp3_a));

  // Kirchhoff at cp: the four slices' currents (the filter and the preset take theirs in lpf_rnm).
  always @(i_cp0_a or i_cp1_a or i_cp2_a or i_cp3_a) i_cp_a = i_cp0_a + i_cp1_a + i_cp2_a + i_cp3_a;

  vctrl_preset_rnm u_preset (.preset, .g_hold_s, .v_hold_v);

  lpf_rnm u_lpf (.i_cp_a, .g_hold_s, .v_hold_v, .v_cp_v, .v_vctrl_v(vctrl_v));

  // Checks are judged out of reset; the lock flag gates the checks that hold at lock.
  always @(rst_n) checks_on = rst_n;
  always @(lock) locked = lock;

  always @(posedge ref_in)
    if (lock) if (bad(vctrl_v >= 0.6 && vctrl_v <= 1.2)) fail("pll",
                    $sformatf("vctrl %.4f V at lock, outside the 0.6..1.2 V window", vctrl_v));

  initial i_cp_a = 0.0;

endmodule
