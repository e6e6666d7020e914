// tb_rnm -- the scenarios of ustapll's real-number model (pll_rnm around the logic), run by
// python/ustapll/rnm.py. Not a block: the bench around the model.
//
// Plusargs common to every scenario: params=FILE (the model's parameter file), scenario=NAME,
// events=FILE (edge record, below), cycles=N (reference cycles to run).
// The reference (ref_in of the PFDs and clk_ref of the logic) rises at t_ref0_s + k T + phi(k), T =
// 1/f_ref_hz, and falls half a period later; phi is the reference's phase modulation (resp) or 0.
// rst_n falls at 2 ps (the logic's asynchronous reset needs an edge) and rises at t_rst_s.
//
// Scenarios
//   step  the transistor loop's start, manual mode (the logic built with ModeRst = 0, PresetCodeRst = 0;
//         with RefStartsHigh = 1 the reference is high from time 0 and falls at +t_ref_fall0_s first, as in the
//         transistor loop's deck
//         and the start codes as reset values): plusargs vctrl0_v (every filter node starts there, no
//         current), start_error_s (first channel rising edge minus first reference rising edge),
//         t_ref0_s, t_rst_s (before the first falling reference edge), cycles. The oscillator runs from
//         the reset edge at f(vctrl0_v) with its phase set so that the divider's first period ends with
//         the first channel edge start_error_s after the first reference edge; the reset ratio
//         (floor(KRst / 4), 9 for the default 37) and sel 0 come
//         from the logic's reset until its first update. With ref_step_cycle = L (>= 1) and ref_step_s = S,
//         the reference rising edges k >= L come S earlier (t_ref0_s + k T - S): a reference phase step
//         that makes the error (channel minus reference) S larger; plusargs vco_start_df_hz and
//         vco_start_tau_s give the oscillator's start transient (model/vco_rnm.sv).
//   cold  from reset with the product's calibration: the filter discharged (0 V), plusargs k, frac, mod
//         (register values of K, f and MOD), quarter (1: step 1/4, 0: step 1; default 1), t_rst_s
//         (default 25 ns), t_ref0_s (default 5 ns), cycles. From the fourth reference cycle after the
//         reset release the bench writes K, f, MOD (the MOD high write commits f and MOD), with
//         +band=B (0..15) the band register (0x6: band B, the gain code KvcoRst), and then the control
//         register with the mode of +mode=M (0..3; the logic's ModeRst without it), en = 1 and a restart,
//         one write a reference cycle. Mode 2 (pump trim only) takes the band from its register: the
//         model bench's tie runs. +vco_delay_s=D (0 <= D < 100 ns; model/vco_rnm.sv) starts the oscillator
//         D later, which moves the channels' phase against the reference (cold and resp; the model bench's
//         release-phase sweep runs cold). The step scenario places the oscillator's phase itself and refuses it.
//   resp  cold, then from cycle tone_start the reference is phase-modulated by the tones of
//         +tones=FILE, one line `f_hz amp_s cycles` each, applied one after the other (phi = amp sin(2 pi
//         f (t - t_tone)), t_tone the segment's first edge); the record marks each segment (line S).
// Record (events=FILE), one line an event, times in seconds:
//   R k t vctrl_v vco_phase_cycles lock     reference rising edge k (vctrl and the VCO's phase then)
//   C i t                                   rising edge of channel i
//   S j k f_hz amp_s                        tone segment j starts at reference edge k
//   X t_rst_s                               the reset release
// Figures printed at the end (`name = number`): assertion_failures, band, kvco, cptrim, cal_done,
// cal_fail, lock, lol, ratio_sat (the logic's sticky divider-range flag), vctrl_end_v, vcp_end_v,
// kvco_end_hz_per_v (the oscillator's local gain at the end's vctrl and codes), ib_cp_end_a,
// i_up_end_a / i_dn_end_a (one slice's reference and currents at the end's cp and trim), cycles_run,
// and for step f_start_hz.
`timescale 1ns / 1fs

module tb_rnm #(
    // the logic's reset words K, f, MOD (reset step 1/4): the step scenario's bin (the cold and resp scenarios
    // write their own); the reset ratio floor(KRst / 4), saturated to 4..15, is the logic's RatioRst
    parameter logic [7:0]  KRst           = 8'd37,
    parameter logic [11:0] FracRst        = 12'd200,
    parameter logic [11:0] ModRst         = 12'd1000,
    parameter logic [3:0] BandRst         = 4'd8,
    parameter logic [1:0] KvcoRst         = 2'd2,
    parameter logic [3:0] CptrimRst       = 4'd8,
    parameter logic [2:0] PresetCodeRst   = 3'b010,
    parameter logic [7:0] PresetCyclesRst = 8'd4,
    parameter logic [1:0] ModeRst         = 2'd3,
    // 1: the reference starts high and first falls at +t_ref_fall0_s, before its first rising edge at t_ref0_s,
    // as the transistor loop bench's reference does (python/ustapll/startpoint.py); the initial value makes no edge
    parameter bit         RefStartsHigh   = 1'b0
);
  import rnm_pkg::*;

  localparam int RatioRst = (int'(KRst) / 4 < 4) ? 4 : (int'(KRst) / 4 > 15) ? 15 : int'(KRst) / 4;
  logic       ref_clk = RefStartsHigh;
  logic       rst_n = 1'b1;
  logic       reg_we = 1'b0;
  logic [3:0] reg_addr = 4'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       ck, lead, en, fbyp, lock, lol, cal_done, cal_fail, ratio_sat;
  logic [3:0] ch, ratio, sel, band, cptrim;
  logic [1:0] kvco;
  logic [2:0] preset;
  real        vctrl_v, v_cp_v;

  pll_rnm #(
      .KRst(KRst), .FracRst(FracRst), .ModRst(ModRst), .BandRst(BandRst), .KvcoRst(KvcoRst), .CptrimRst(CptrimRst), .PresetCodeRst(PresetCodeRst),
      .PresetCyclesRst(PresetCyclesRst), .ModeRst(ModeRst)
  ) u_pll (
      .ref_in(ref_clk), .rst_n, .reg_we, .reg_addr, .reg_wdata, .ck, .lead, .ch, .ratio, .sel, .band,
      .kvco, .cptrim, .preset, .en, .fbyp, .lock, .lol, .cal_done, .cal_fail, .ratio_sat, .vctrl_v, .v_cp_v
  );

  string scenario, events_file, tones_file;
  int    fd_ev;
  int    cycles;
  real   t_ref_s, t_ref0_s, t_rst_s, f_start_hz;
  int    k_ref;

  // tone segments
  real   tone_f[$], tone_a[$];
  int    tone_n[$];
  int    tone_start;
  // reference phase step (step scenario)
  int    ref_step_k;
  real   ref_step_s;

  localparam real TEn = 2e-12;      // the reset edge: the logic's reset codes (en = 1) from here

  // A plusarg that must be a whole number 0..hi when given (its text all decimal digits), else dflt; fatal otherwise.
  function automatic int plus_code(string name, int hi, int dflt);
    string t;
    int v;
    string fmt = {name, "=%s"};
    if (!$value$plusargs(fmt, t)) return dflt;
    if (t.len() == 0 || t.len() > 2) $fatal(1, "tb_rnm: +%s=%s must be a whole number 0..%0d", name, t, hi);
    v = 0;
    for (int i = 0; i < t.len(); i++) begin
      if (t[i] < "0" || t[i] > "9") $fatal(1, "tb_rnm: +%s=%s must be a whole number 0..%0d", name, t, hi);
      v = 10 * v + int'(t[i] - "0");
    end
    if (v > hi) $fatal(1, "tb_rnm: +%s=%s must be a whole number 0..%0d", name, t, hi);
    return v;
  endfunction

  function automatic real need_real(string name);
    if (!plus_given(name)) $fatal(1, "tb_rnm: scenario %s needs +%s=", scenario, name);
    return plus_real(name, 0.0);
  endfunction

  task automatic write_reg(input logic [3:0] a, input logic [7:0] d);
    @(posedge ref_clk);
    #0.2;
    reg_we = 1'b1; reg_addr = a; reg_wdata = d;
    @(negedge ref_clk);
    #0.2;
    reg_we = 1'b0;
  endtask

  // ---- initial conditions (1 fs) and scenario set-up
  initial begin
    real f0, t_ch0, t_ck, vctrl0;
    int  k0, m0;
    if (!$value$plusargs("scenario=%s", scenario)) $fatal(1, "tb_rnm: no +scenario=");
    if (!$value$plusargs("events=%s", events_file)) $fatal(1, "tb_rnm: no +events=");
    cycles = plus_int("cycles", -1);
    if (cycles < 1) $fatal(1, "tb_rnm: +cycles= must be at least 1");
    t_ref_s = 1.0 / get("f_ref_hz");
    fd_ev = $fopen(events_file, "w");
    if (fd_ev == 0) $fatal(1, "tb_rnm: cannot write %s", events_file);
    tone_start = -1;
    ref_step_k = plus_int("ref_step_cycle", -1);
    ref_step_s = plus_real("ref_step_s", 0.0);
    if (plus_given("ref_step_cycle") && !(ref_step_k >= 1 && ref_step_k < cycles && ref_step_s > -0.5 * t_ref_s
                                          && ref_step_s < 0.5 * t_ref_s))
      $fatal(1, "tb_rnm: ref_step_cycle must lie in 1..cycles-1 and ref_step_s within half a reference period");
    #(1e-6);
    if (scenario == "step") begin
      if (plus_given("vco_delay_s")) $fatal(1, "tb_rnm: the step scenario places the oscillator's phase: no +vco_delay_s=");
      vctrl0 = need_real("vctrl0_v");
      t_ref0_s = need_real("t_ref0_s");
      t_rst_s = need_real("t_rst_s");
      if (!(t_rst_s > TEn && t_rst_s < t_ref0_s + 0.5 * t_ref_s))
        $fatal(1, "tb_rnm: t_rst_s must fall after 2 ps and before the first falling reference edge");
      if (RefStartsHigh && !(plus_given("t_ref_fall0_s") && plus_real("t_ref_fall0_s", 0.0) > t_rst_s &&
                             plus_real("t_ref_fall0_s", 0.0) < t_ref0_s))
        $fatal(1, "tb_rnm: a reference that starts high needs +t_ref_fall0_s= after t_rst_s and before t_ref0_s");
      u_pll.u_lpf.set_all(vctrl0);
      f0 = u_pll.u_vco.freq_hz(vctrl0, int'(BandRst), int'(KvcoRst));
      f_start_hz = f0;
      t_ch0 = t_ref0_s + need_real("start_error_s");
      t_ck = t_ch0 - u_pll.u_sel.ch_delay_s;
      // the oscillator runs from the reset edge: rising edges at t_ck - j / f0 after TEn
      u_pll.u_vco.set_edge_at(t_ck - TEn, f0);
      k0 = int'($floor((t_ck - TEn) * f0 + u_pll.u_vco.start_phase(t_ck - TEn))) + 1;   // rising edges up to and including t_ck, the start transient's phase in
      m0 = k0 - 2;                                // div rises there, lead one edge later
      if (m0 < 1) $fatal(1, "tb_rnm: the first channel edge (%.3f ns) is too early for the divider to reach it", t_ch0 * 1e9);
      u_pll.u_mmd.set_first_rise(m0, RatioRst);
    end else if (scenario == "cold" || scenario == "resp") begin
      t_ref0_s = plus_real("t_ref0_s", 5e-9);
      t_rst_s = plus_real("t_rst_s", 25e-9);
      u_pll.u_lpf.set_all(0.0);
      if (scenario == "resp") begin
        int fd, n;
        real f, a;
        int c;
        string line;
        if (!$value$plusargs("tones=%s", tones_file)) $fatal(1, "tb_rnm: resp needs +tones=FILE");
        tone_start = plus_int("tone_start", -1);
        if (tone_start < 1) $fatal(1, "tb_rnm: resp needs +tone_start= (a reference cycle)");
        fd = $fopen(tones_file, "r");
        if (fd == 0) $fatal(1, "tb_rnm: cannot open %s", tones_file);
        while ($fgets(line, fd) > 0) begin
          n = $sscanf(line, "%f %f %d", f, a, c);
          if (n == 3) begin tone_f.push_back(f); tone_a.push_back(a); tone_n.push_back(c); end
          else if (n > 0) $fatal(1, "tb_rnm: tones file: not `f_hz amp_s cycles`: %s", line);
        end
        $fclose(fd);
        if (tone_f.size() == 0) $fatal(1, "tb_rnm: the tones file holds no tone");
      end
    end else begin
      $fatal(1, "tb_rnm: unknown scenario %s (step, cold, resp)", scenario);
    end
  end

  // ---- reset
  initial begin
    #(TEn * 1e9);
    rst_n = 1'b0;
    #((t_rst_s - TEn) * 1e9);
    rst_n = 1'b1;
    $fdisplay(fd_ev, "X %.16e", `RNM_NOW_S);
  end

  // ---- reference, with the tone segments' phase modulation
  initial begin
    real t_next, phi, t_seg0;
    int seg, seg_left;
    #(2e-6);
    seg = -1; seg_left = 0; t_seg0 = 0.0;
    if (RefStartsHigh) begin
      if (!plus_given("t_ref_fall0_s")) $fatal(1, "tb_rnm: RefStartsHigh needs +t_ref_fall0_s=");
      #((plus_real("t_ref_fall0_s", 0.0) - `RNM_NOW_S) * 1e9);
      ref_clk = 1'b0;
    end
    for (k_ref = 0; k_ref <= cycles; k_ref++) begin
      phi = 0.0;
      if (tone_start >= 1 && k_ref >= tone_start && seg < tone_f.size()) begin
        if (seg_left == 0) begin
          seg++;
          if (seg < tone_f.size()) begin
            seg_left = tone_n[seg];
            t_seg0 = t_ref0_s + k_ref * t_ref_s;
            $fdisplay(fd_ev, "S %0d %0d %.9e %.9e", seg, k_ref, tone_f[seg], tone_a[seg]);
          end else begin
            $fdisplay(fd_ev, "S %0d %0d 0 0", seg, k_ref);
          end
        end
        if (seg < tone_f.size()) begin
          phi = tone_a[seg] * $sin(2.0 * 3.14159265358979323846 * tone_f[seg] *
                                   (t_ref0_s + k_ref * t_ref_s - t_seg0));
          seg_left--;
        end
      end
      if (scenario == "step" && ref_step_k >= 1 && k_ref >= ref_step_k) phi -= ref_step_s;
      t_next = t_ref0_s + k_ref * t_ref_s + phi;
      #((t_next - `RNM_NOW_S) * 1e9);
      ref_clk = 1'b1;
      #(0.5 * t_ref_s * 1e9);
      ref_clk = 1'b0;
    end
    finish_run();
  end

  // ---- cold and resp: the register writes after the reset release
  initial begin
    int k, fr, md, q4, mode, bd;
    #(2e-6);
    if (scenario == "cold" || scenario == "resp") begin
      k = plus_int("k", -1);
      fr = plus_int("frac", -1);
      md = plus_int("mod", -1);
      q4 = plus_int("quarter", 1);
      mode = plus_code("mode", 3, int'(ModeRst));
      bd = plus_code("band", 15, -1);
      if (k < 0 || k > 255 || fr < 0 || md < 1 || md > 4095 || fr >= md)
        $fatal(1, "tb_rnm: cold needs +k= (0..255), +frac= and +mod= (0 <= frac < mod <= 4095)");
      wait (rst_n === 1'b1);
      repeat (4) @(posedge ref_clk);     // the logic ignores writes at the first falling edges after reset
      write_reg(4'h0, k[7:0]);
      write_reg(4'h1, fr[7:0]);
      write_reg(4'h2, {4'h0, fr[11:8]});
      write_reg(4'h3, md[7:0]);
      write_reg(4'h4, {4'h0, md[11:8]});
      if (bd >= 0) write_reg(4'h6, {2'b00, KvcoRst, 4'(bd)});
      write_reg(4'h5, {1'b1, 2'b00, 1'b1, 1'b1, 2'(mode), q4[0]} & 8'b1000_1111);
    end
  end

  // ---- the record
  always @(posedge ref_clk)
    $fdisplay(fd_ev, "R %0d %.16e %.9e %.15e %0d", k_ref, `RNM_NOW_S, vctrl_v, u_pll.u_vco.phase_at(`RNM_NOW_S), lock);
  always @(posedge ch[0]) $fdisplay(fd_ev, "C 0 %.16e", `RNM_NOW_S);
  always @(posedge ch[1]) $fdisplay(fd_ev, "C 1 %.16e", `RNM_NOW_S);
  always @(posedge ch[2]) $fdisplay(fd_ev, "C 2 %.16e", `RNM_NOW_S);
  always @(posedge ch[3]) $fdisplay(fd_ev, "C 3 %.16e", `RNM_NOW_S);

  task automatic finish_run();
    $fclose(fd_ev);
    $display("scenario = %s", scenario);
    $display("corner = %s", word("corner"));
    if (scenario == "step") $display("f_start_hz = %.9e", f_start_hz);
    $display("band = %0d", band);
    $display("kvco = %0d", kvco);
    $display("cptrim = %0d", cptrim);
    $display("cal_done = %0d", cal_done);
    $display("cal_fail = %0d", cal_fail);
    $display("lock = %0d", lock);
    $display("lol = %0d", lol);
    $display("ratio_sat = %0d", ratio_sat);
    $display("vctrl_end_v = %.6f", vctrl_v);
    $display("vcp_end_v = %.6f", v_cp_v);
    $display("kvco_end_hz_per_v = %.6e", u_pll.u_vco.kvco_at(vctrl_v, int'(band), int'(kvco)));
    $display("ib_cp_end_a = %.6e", u_pll.ib_cp0_a);
    $display("i_up_end_a = %.6e", u_pll.u_cp0.current(1'b1, u_pll.ib_cp0_a, v_cp_v));
    $display("i_dn_end_a = %.6e", u_pll.u_cp0.current(1'b0, u_pll.ib_cp0_a, v_cp_v));
    $display("cycles_run = %0d", cycles);
    print_failures();
    $finish;
  endtask

endmodule
