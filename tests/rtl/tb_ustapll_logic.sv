// tb_ustapll_logic -- short Verilator known-answer tests of the ustapll logic (top ustapll_logic).
//
// Run: make -f mk/rtl.mk test-rtl   (Verilator 5, --binary --timing). Prints one PASS/FAIL line a
// test and a final line "N passed, M failed"; exits non-zero ($fatal) on any failure.
//
// Tests
//   (a) mean: over a full modulator period the quantized sequence averages exactly to N+alpha
//       (9.3 at step 1/4 and at step 1, 10+2/3 at step 1/4, 8.0 at step 1/4), both for the
//       modulator word y = K + c and for the four channel ratios rebuilt from the outputs ratio and
//       sel; plus the period and the first 16 modulator outputs as known answers.
//   (b) range: c in -3..+4, i.e. y/4 - K/4 in -0.75..+1.0 at step 1/4 and y - K in -3..+4 at
//       step 1, with both extremes reached (f/MOD = 617/1000); y/Q - (N+alpha) stays strictly
//       within (-1, +1) at step 1/4 and (-4, +4) at step 1 (its extremes are printed).
//   (c) equal share: over a full period (modulator period times the DWA rotation) every channel
//       takes the extra count equally often, every channel's mean ratio is N+alpha, the flags
//       return to their start value, and the lagging channels always form the prefix 0..r-1
//       (channel 3 is the lead). The lag-edge counts per channel are printed.
//   (d) N+alpha = 7.25 at step 1/4: the barrel-shift pattern of Table I of "A Fractional-N PLL
//       With Space–Time Averaging for Quantization Noise Reduction" (IEEE JSSC 2020), Section III-B,
//       fractional frequency division by spatial averaging: its example of N+alpha = 3.25 with four
//       dividers (the paper's 3.25 plus 4, as its ratio 3 lies below the divider's 4..15: ratio
//       7,7,7,8; flags 0000,0001,0011,0111 rotating), as a typed-in known answer of ratio and sel.
//   (e) look-ahead: for every period k, 4*R[k] + sum_i F_i[k] - sum_i F_i[k-1] = y[k] with R[k]
//       the ratio output at update k and F[k] the sel output at update k+1; each channel's ratio
//       minus floor(y/4) is its DWA bit; sel changes only at falling edges of clk_ref, ratio only
//       at rising edges (its flop launches it half a period before the update it belongs to).
//   (f) reset values (asynchronous, before any clock edge); the synchronised release at the 2nd
//       falling edge after rst_n rises, update 1 at the 3rd (sel = 0000 then 0001), the preset
//       released at the 4th edge after the release.
//   (g) each checker fails on a wrong answer: sign-swapped and doubled modulator output (mean and
//       range), thermometer channel choice (equal share), reversed channel order and a missing
//       offset (Table I), ratio without look-ahead (look-ahead), wrong reset expectations;
//       (g2) a wrong band and a wrong trim (calibration).
//   (h) register map: band, kvco, cptrim, preset code, preset cycles, en reach the outputs.
//   (i) lock detector in the top (manual mode, lead at the reference frequency, its phase set):
//       lock 1024 to 1027 cycles after a restart with the lead 1.5 ns before t_ref, loss of lock
//       and lol at 11 % fast, lol_clear; a lead 0.3 ns after t_ref locks at step 1 (the phase is
//       not judged there) and never at step 1/4; no lock with the lead stopped.
//       (i1)..(i7) the detector alone (ustapll_divcnt + ustapll_lock, W = 1024, its own lead):
//       (i1) lock at exactly the 1024th falling edge after clear; (i2) no lock at 1/(W-1) fast or
//       slow, by the count alone and with the phase; (i3) at 1/(2W) the count alone locks (3 or 4
//       times in 8W cycles) and with the phase criterion it never does, either sign, while at
//       1/(2.2W) (444 ppm, about 1126 lead edges in the reference's low half) it locks; (i4) static
//       leads at t_ref - 0.3 and t_ref - 4.7 ns lock at edge 1024, at t_ref + 0.3 and t_ref - 5.3 ns
//       never (+0.3 ns locks with the phase off), a step out drops lock 4 to 6 edges later and sets
//       lol, a step back locks 1028 to 1030 edges later; (i5) one lead edge moved into the
//       reference's high half drops lock; (i6) lol kept through relock and clear, cleared by
//       lol_clear; (i7) no lock with the lead stopped, reset clears lock and lol.
//   (j) ratio saturation: at N+alpha = 15.375 the ratio stays within 4..15 (149 of 399 updates
//       saturated at 15, none 0), each equal to the saturated floor(y/4) + N_3; ratio_sat sticky,
//       cleared by sat_clear; 3.25 saturates at 4; a restart clears the flag.
//   (k) shadow registers: f and MOD written at 0x1..0x3 leave the modulator's words alone until
//       the write of 0x4, which changes both at one edge (no mixed pair seen) with no accumulator
//       ever at or above MOD (reducing MOD from 1000 to 3); f >= MOD is taken as MOD - 1.
//   (l) reset release synchronised in each domain: the clk_ref domain runs after its 2nd
//       falling edge, the clk_div domain after its 2nd rising edge; a write at the held edge is
//       lost, the next one lands.
//   (m) the calibrating product default (dut_cal, ModeRst = 3) with a behavioural VCO: (m1) at
//       9.3 the nearest band at 0.906 V (6) and the trim (3) for Kvco 303 MHz/V, ratio 4 and
//       sel 0000 during calibration, the preset order 010, 100, 001, 010, 000, cal_done after
//       CalCycles + 4 rising edges after rst_n rises (the sequencer's calibration, CalCycles =
//       2362 falling edges after the synchronised release's edge, the second falling edge after
//       rst_n rises; the pin's rising-edge flop takes cal_done at the next rising edge, seen at the
//       one after), lock (1500 cycles allowed for the
//       1024-cycle window), then a 2 % frequency disturbance: loss of lock, lol, recalibration and
//       lock again; (m2) 10+2/3 with Kvco 110 MHz/V (trim saturated at 15), 8.0 with 365 MHz/V
//       (trim 1), mode 1 keeps the register trim; (m3) bands that cannot reach the target:
//       cal_fail, cal_done = 0, preset 010 held, then manual mode after a restart.
//   (n) fbyp (the bypass of the V2I's bias-noise filter), sampled at every rising edge of clk_ref
//       against the sequencer's state: 1 in reset and through BIAS, BAND, GAIN and TRIM, 1 again at
//       every recalibration and restart and in FAIL, 0 from FINAL through RELEASE, ACQ and LOCKED
//       (dut_cal over (m1) to (m3), every one of these states visited); manual mode 1 while the
//       preset is on, 0 from its release (dut over (f) and (h): preset 010 for 4 edges, 100 for 6);
//       a known answer: fbyp falls 256 reference cycles (FinalCycles) before cal_done. (n2) the
//       checker rejects corrupted expectations: fbyp kept 1 through FINAL (opened at RELEASE only),
//       0 in FAIL, manual mode without the preset's bypass, the count 255, an empty trace.
//   (o) the reset words as parameters: KRst/FracRst/ModRst = 42/2/3 give reset ratio 10 and the
//       known ratio/sel sequence of 10+2/3 over updates 1..16 with no register write; 33/9/4 (f >= MOD,
//       taken as 3) gives 8 and that of (33 + 3/4)/4; KRst = 8 and ModRst = 0 give ratio 4 (saturated,
//       ratio_sat) and MOD 1, f 0. (o2) the commit's sanitising: MOD = 0 taken as 1 (f 0 and 5), f = MOD,
//       f > MOD and f = 4095 at MOD 1000, MOD 1 and 2 with f = 0..3, MOD 4095 (f 4094, 4095), MOD 256
//       (the borrow from the high nibble; f 255, 511). (g3) the sequence checker rejects a ratio one
//       lower and another N+alpha's sequence.
// The status outputs (lock, lol, cal_done, cal_fail, ratio_sat) follow the falling-edge domain half a
// cycle later (rising-edge flops): checks sampled at a rising edge see a change one sample later than
// the domain makes it, and the sequencer's own cal_done (cal_done_fall) is sampled where the check is
// about the sequencer.
`timescale 1ns / 1ps
`default_nettype none

module tb_ustapll_logic;

  // ---------------------------------------------------------------- DUT and clocks
  logic       clk_ref = 1'b0;
  logic       clk_div = 1'b0;
  logic       rst_n = 1'b1;
  logic       reg_we = 1'b0;
  logic [3:0] reg_addr = 4'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic [3:0] ratio, sel, band, cptrim;
  logic [1:0] kvco;
  logic [2:0] preset;
  logic       en, fbyp, lock, lol, cal_done, cal_fail, ratio_sat;

  // Manual start (ModeRst = 0), the loop bench's mode; the calibrating product default is dut_cal.
  ustapll_logic #(.ModeRst(2'd0)) dut (.clk_ref_b(clk_ref), .clk_ref_p(clk_ref), .clk_div_b(clk_div), .*);

  always #5 clk_ref = ~clk_ref;    // 100 MHz: rising at 5, 15, ..; falling at 10, 20, ..

  // clk_div generator: period div_period (0 = stopped). div_align = 0: free-running from wherever it
  // starts (the reset-release test (l)); div_align = 1 (the lock test (i)): the first rising edge
  // div_off after a rising edge of clk_ref (the reference rises at 5 + 10 k), each next one
  // div_period after the last, so a period of 10 ns holds the lead div_off from t_ref.
  realtime div_period = 0.0;
  bit      div_align = 1'b0;
  real     div_off = -1.5;
  initial begin
    real t_next;
    forever begin
      if (div_period > 0.0 && div_align) begin
        t_next = 5.0 + 10.0 * $ceil(($realtime + 1.0 - 5.0 - div_off) / 10.0) + div_off;
        while (div_period > 0.0 && div_align) begin
          #(t_next - $realtime) clk_div = 1'b1;
          #(div_period / 2.0) clk_div = 1'b0;
          t_next = t_next + div_period;
        end
      end else if (div_period > 0.0) begin
        #(div_period / 2.0) clk_div = ~clk_div;
      end else begin
        #1 clk_div = 1'b0;
      end
    end
  end

  int n_pass = 0, n_fail = 0;

  // A negative check: the checker must reject the corrupted data.
  bit neg_ok = 1'b1;
  task automatic expect_reject(input string what, input bit checker_result);
    $display("     negative: %-58s %s", what, checker_result ? "ACCEPTED (wrong)" : "rejected");
    if (checker_result) neg_ok = 1'b0;
  endtask

  task automatic report(input string name, input bit ok);
    if (ok) begin
      n_pass++;
      $display("PASS %s", name);
    end else begin
      n_fail++;
      $display("FAIL %s", name);
    end
  endtask

  // ---------------------------------------------------------------- register port
  // The port is registered: the write sampled at a falling edge lands at the next one; wr returns
  // 1 ns after it (a check right after wr sees the written register).
  task automatic wr(input logic [3:0] a, input logic [7:0] d);
    @(posedge clk_ref);
    reg_we    <= 1'b1;
    reg_addr  <= a;
    reg_wdata <= d;
    @(posedge clk_ref);
    reg_we    <= 1'b0;
    @(negedge clk_ref);
    #1;
  endtask

  // ---------------------------------------------------------------- capture of a run
  // Index u-1 of each queue holds update u (falling edge u after the restart edge).
  int yq[$];   // y[u] = K + c used by update u
  int rq[$];   // ratio after update u  (= R[u])
  int sq[$];   // sel after update u    (= F[u-1])
  int nq[$];   // DWA bits N[u] taken at update u
  bit zq[$];   // zq[u]: modulator state all zero after update u (zq[0]: the start)
  int r0, s0;  // ratio and sel after the restart edge (R[0], F[0])
  int run_k, run_f, run_m;
  bit run_q4;

  task automatic start_run(input int K, input int f, input int M, input bit q4, input int n);
    run_k = K; run_f = f; run_m = M; run_q4 = q4;
    wr(4'h0, 8'(K));
    wr(4'h1, 8'(f));
    wr(4'h2, 8'(f >> 8));
    wr(4'h3, 8'(M));
    wr(4'h4, 8'(M >> 8));
    wr(4'h5, {1'b1, 1'b0, 2'b00, 1'b1, 2'b00, q4});   // restart, en = 1, mode 0, step
    @(negedge clk_ref);                               // restart edge (clear)
    @(posedge clk_ref);
    r0 = int'(ratio);
    s0 = int'(sel);
    yq.delete(); rq.delete(); sq.delete(); nq.delete(); zq.delete();
    // The modulator's registers run one update ahead (after edge u they hold the state that update
    // u+1 leaves): before update u they show the state after update u, so zq[u] is taken there and
    // zq[0] (the cleared start) is 1.
    zq.push_back(1'b1);
    for (int u = 1; u <= n; u++) begin
      yq.push_back(K + int'(dut.u_mash.c));
      nq.push_back(int'(dut.u_dwa.n_dwa));
      zq.push_back(dut.u_mash.acc1_q == 0 && dut.u_mash.acc2_q == 0 && dut.u_mash.acc3_q == 0);
      @(posedge clk_ref);
      rq.push_back(int'(ratio));
      sq.push_back(int'(sel));
    end
  endtask

  function automatic int pop4(input int v);
    return int'(v[0]) + int'(v[1]) + int'(v[2]) + int'(v[3]);
  endfunction

  // Modulator period: smallest P >= 1 with the state back at zero (after update P).
  function automatic int mash_period();
    for (int p = 1; p < zq.size(); p++) if (zq[p]) return p;
    return -1;
  endfunction

  // ---------------------------------------------------------------- checkers
  // Exact mean: M * sum(q[s .. s+L-1]) == (K*M + f) * L.
  function automatic bit check_mean(input int q[$], input int s, input int L, input int K,
                                    input int f, input int M);
    longint sum = 0;
    if (L <= 0 || s + L > q.size()) return 1'b0;
    for (int i = s; i < s + L; i++) sum += q[i];
    return (sum * M) == (longint'(K) * M + f) * L;
  endfunction

  // Range of c = y - K over q[s ..]: lo <= c <= hi; need_ext requires both ends to be reached.
  function automatic bit check_range(input int q[$], input int s, input int K, input int lo,
                                     input int hi, input bit need_ext);
    int mn = 1000, mx = -1000;
    if (s >= q.size()) return 1'b0;
    for (int i = s; i < q.size(); i++) begin
      if (q[i] - K < mn) mn = q[i] - K;
      if (q[i] - K > mx) mx = q[i] - K;
    end
    if (mn < lo || mx > hi) return 1'b0;
    if (need_ext && (mn != lo || mx != hi)) return 1'b0;
    return 1'b1;
  endfunction

  // Equal share over updates s+1 .. s+L (queue indices s .. s+L-1): n holds the DWA bits,
  // ratio/sel the outputs. Every channel takes the same number of extra counts, every channel's
  // summed ratio is equal, flags return, the lagging set is a prefix.
  function automatic bit check_share(input int n[$], input int r[$], input int sl[$],
                                     input int s, input int L, output int lag[4]);
    int cnt[4], divsum[4];
    bit ok = 1'b1;
    if (L <= 0 || s + L + 1 > sl.size() || s < 1) return 1'b0;
    for (int i = 0; i < 4; i++) begin cnt[i] = 0; divsum[i] = 0; lag[i] = 0; end
    for (int x = s; x < s + L; x++) begin
      // update u = x+1: N[u] = n[x], R[u] = r[x], F[u] = sl[x+1], F[u-1] = sl[x]
      for (int i = 0; i < 4; i++) begin
        cnt[i]    += int'(n[x][i]);
        divsum[i] += r[x] + int'(sl[x+1][i]) - int'(sl[x][i]);
        lag[i]    += int'(sl[x+1][i]);
      end
      if (!(sl[x+1] inside {4'b0000, 4'b0001, 4'b0011, 4'b0111})) ok = 1'b0;
    end
    for (int i = 1; i < 4; i++) begin
      if (cnt[i] != cnt[0]) ok = 1'b0;
      if (divsum[i] != divsum[0]) ok = 1'b0;
    end
    if (sl[s + L] != sl[s]) ok = 1'b0;
    return ok;
  endfunction

  // Look-ahead: for k = 2 .. size-2 (update k), 4*R[k] + pop(F[k]) - pop(F[k-1]) == y[k] at
  // step 1/4 (R[k] == y[k] and sel == 0 at step 1), with R[k] read at update k+shift
  // (shift 0 is the documented relation). Also each channel's ratio minus floor(y/4) is N_i[k].
  function automatic bit check_lookahead(input int y[$], input int r[$], input int sl[$],
                                         input int n[$], input bit q4, input int shift);
    bit ok = 1'b1;
    int R, d, divn;
    for (int k = 2; k + 1 < y.size() - 1; k++) begin
      R = r[k - 1 + shift];
      if (q4) begin
        if (4 * R + pop4(sl[k]) - pop4(sl[k - 1]) != y[k - 1]) ok = 1'b0;
        d = y[k - 1] >>> 2;
        for (int i = 0; i < 4; i++) begin
          divn = R + int'(sl[k][i]) - int'(sl[k - 1][i]);
          if (divn - d != int'(n[k - 1][i])) ok = 1'b0;
        end
      end else begin
        if (R != y[k - 1] || sl[k] != 0) ok = 1'b0;
      end
    end
    return ok;
  endfunction

  // Table I (the paper's Section III-B) known answer for N+alpha = 3.25: ratio and sel after
  // updates 1..8 (typed in from the barrel-shift pattern: DivN_1..4 = 4,3,3,3 / 3,4,3,3 /
  // 3,3,4,3 / 3,3,3,4; the divider follows channel 4 = channel 3 here, bit i = channel i+1).
  function automatic bit check_table1(input int r[$], input int sl[$], input int r_0,
                                      input bit reverse, input int off);
    int exp_r[8] = '{3 + off, 3 + off, 3 + off, 4 + off, 3 + off, 3 + off, 3 + off, 4 + off};
    int exp_s[8] = '{4'b0000, 4'b0001, 4'b0011, 4'b0111, 4'b0000, 4'b0001, 4'b0011, 4'b0111};
    int divn, k;
    bit ok = 1'b1;
    int tab[4][4] = '{'{4 + off, 3 + off, 3 + off, 3 + off}, '{3 + off, 4 + off, 3 + off, 3 + off},
                      '{3 + off, 3 + off, 4 + off, 3 + off}, '{3 + off, 3 + off, 3 + off, 4 + off}};  // [k][i]
    if (r.size() < 9 || r_0 != 3 + off) return 1'b0;
    for (int u = 0; u < 8; u++) begin
      int s_exp = exp_s[u];
      if (reverse) s_exp = {s_exp[0], s_exp[1], s_exp[2], s_exp[3]};
      if (r[u] != exp_r[u] || sl[u] != s_exp) ok = 1'b0;
    end
    // Rebuilt channel ratios of periods 1..8 against Table I.
    for (k = 1; k <= 8; k++) begin
      for (int i = 0; i < 4; i++) begin
        divn = r[k - 1] + int'(sl[k][i]) - int'(sl[k - 1][i]);
        if (reverse) divn = r[k - 1] + int'(sl[k][3 - i]) - int'(sl[k - 1][3 - i]);
        if (divn != tab[(k - 1) % 4][i]) ok = 1'b0;
      end
    end
    return ok;
  endfunction

  // Reset values.
  function automatic bit check_reset(input int e_ratio, input int e_preset);
    return ratio == 4'(e_ratio) && sel == 4'd0 && band == 4'd8 && kvco == 2'd2 &&
           cptrim == 4'd8 && preset == 3'(e_preset) && en == 1'b1 && lock == 1'b0 &&
           lol == 1'b0 && cal_done == 1'b0 && cal_fail == 1'b0;
  endfunction

  // ---------------------------------------------------------------- edge-window monitor (e)
  int  off_edge_changes = 0;
  int  all_changes = 0;
  bit  monitor_on = 1'b0;
  // sel changes at falling edges of clk_ref only (t = 0 mod 10), ratio at rising edges only
  // (t = 5 mod 10: its rising-edge flop, half a period before the update it belongs to).
  always @(sel) begin
    if (monitor_on) all_changes++;
    if (monitor_on && !(clk_ref == 1'b0 && ($realtime - 10.0 * $floor($realtime / 10.0)) == 0.0))
      off_edge_changes++;
  end
  always @(ratio) begin
    if (monitor_on) all_changes++;
    if (monitor_on && !(clk_ref == 1'b1 && ($realtime - 10.0 * $floor($realtime / 10.0)) == 5.0))
      off_edge_changes++;
  end


  // ---------------------------------------------------------------- calibrating DUT (product default)
  // dut_cal has the product's reset values (ModeRst = 3: band search and pump trim). Its clk_div
  // comes from a behavioural VCO: f = vco_f0 + vco_step*band + vco_kvco*(v - 0.906 V), with v the
  // ladder tap of the preset (0.761, 0.906, 1.052 V: a stand-in ladder about 0.15 V apart, as analog/vctrl_preset.sp's
  // taps are; the sequencer sees only the counts),
  // divided by the ratio output. When the preset is released the bench stands in for a locked loop:
  // one clk_div edge a reference period (times 1 + lock_err), the first 1.5 ns before the
  // reference's rising edge, as at lock (the lead 1 to 1.75 VCO periods before it).
  logic       c_clk_div = 1'b0, c_rst_n = 1'b1, c_we = 1'b0;
  logic [3:0] c_addr = 4'd0;
  logic [7:0] c_wdata = 8'd0;
  logic [3:0] c_ratio, c_sel, c_band, c_cptrim;
  logic [1:0] c_kvco;
  logic [2:0] c_preset;
  logic       c_en, c_fbyp, c_lock, c_lol, c_done, c_fail, c_sat;

  ustapll_logic dut_cal (
      .clk_ref, .clk_ref_b(clk_ref), .clk_ref_p(clk_ref), .clk_div(c_clk_div), .clk_div_b(c_clk_div), .rst_n(c_rst_n), .reg_we(c_we), .reg_addr(c_addr),
      .reg_wdata(c_wdata), .ratio(c_ratio), .sel(c_sel), .band(c_band), .kvco(c_kvco),
      .cptrim(c_cptrim), .preset(c_preset), .en(c_en), .lock(c_lock), .lol(c_lol),
      .fbyp(c_fbyp), .cal_done(c_done), .cal_fail(c_fail), .ratio_sat(c_sat)
  );

  logic [3:0] c_div_ratio = 4'd4;   // the ratio of the running division period
  real vco_f0 = 770.0, vco_step = 25.0, vco_kvco = 284.3;   // MHz, MHz, MHz/V
  real lock_err = 0.0;
  bit  vco_on = 1'b0;

  function automatic real tap_v(input logic [2:0] p);
    case (p)
      3'b001:  return 0.761;
      3'b100:  return 1.052;
      default: return 0.906;
    endcase
  endfunction

  function automatic real vco_mhz(input int b, input real v);
    return vco_f0 + vco_step * b + vco_kvco * (v - 0.906);
  endfunction

  initial begin
    forever begin
      if (!vco_on) begin
        #1 c_clk_div = 1'b0;
      end else if (c_preset != 3'b000) begin
        // the divider takes its ratio at each rising edge of its output (a whole period at one ratio)
        if (!c_clk_div) c_div_ratio = c_ratio;
        #(0.5e3 * real'(c_div_ratio) / vco_mhz(int'(c_band), tap_v(c_preset))) c_clk_div = ~c_clk_div;
      end else begin
        @(negedge clk_ref);
        #3.5;                                   // 1.5 ns before the reference's rising edge
        while (vco_on && c_preset == 3'b000) begin
          c_clk_div = 1'b1;
          #(5.0 * (1.0 + lock_err));
          c_clk_div = 1'b0;
          #(5.0 * (1.0 + lock_err));
        end
      end
    end
  end

  task automatic c_wr(input logic [3:0] a, input logic [7:0] d);
    @(posedge clk_ref);
    c_we <= 1'b1; c_addr <= a; c_wdata <= d;
    @(posedge clk_ref);
    c_we <= 1'b0;
    @(negedge clk_ref);              // the write lands (registered port)
    #1;
  endtask

  // Expected band: the nearest at 0.906 V to N+alpha * 100 MHz (the bench's VCO is monotonic).
  function automatic int exp_band(input real target_mhz);
    int  best = 0;
    real e, be = 1.0e9;
    for (int b = 0; b < 16; b++) begin
      e = vco_mhz(b, 0.906) - target_mhz;
      if (e < 0) e = -e;
      if (e < be) begin be = e; best = b; end
    end
    return best;
  endfunction

  // Expected trim: the sequencer's rule (rtl/ustapll_seq.sv, TRIM) on this VCO's exact counts: c nearest
  // x - TrimBase, x = 2 * TrimNum * f_ref * (N+alpha) / (1024 * (f_hi - f_lo)), f_hi - f_lo = Kvco * 0.291 V
  // between the taps here; within 0..15. TrimNum and TrimBase as in rtl/ustapll_seq.sv.
  localparam real TrimNumT = 323.0, TrimBaseT = 4.0;
  function automatic real trim_x(input real nalpha);
    return 2.0 * TrimNumT * 100.0 * nalpha / (1024.0 * vco_kvco * 0.291);
  endfunction
  function automatic int exp_trim(input real nalpha);
    real x = trim_x(nalpha) - TrimBaseT;
    int  c = $rtoi(x + 0.5);  // nearest (x > 0 here)
    if (x < 0) c = 0;
    if (c > 15) c = 15;
    return c;
  endfunction

  // One calibration from reset (or restart) to release; returns the reference cycles to cal_done
  // (-1: cal_fail or no end within max_cycles), and checks ratio = 4, sel = 0 during it and the
  // preset order 010 -> 100 -> 001 -> 010 -> 000.
  int  cal_seq[$];
  bit  cal_hold_ok;
  task automatic run_cal(input int max_cycles, output int cycles);
    logic [2:0] last = 3'b111;
    bit seen_low = 1'b0;
    cal_seq.delete();
    cal_hold_ok = 1'b1;
    cycles = -1;
    for (int cyc = 1; cyc <= max_cycles; cyc++) begin
      @(posedge clk_ref);
      if (c_preset != last) begin cal_seq.push_back(int'(c_preset)); last = c_preset; end
      if (!c_done && c_preset != 3'b000 && cyc > 5 && (c_ratio != 4'd4 || c_sel != 4'd0)) cal_hold_ok = 1'b0;
      // The status pins follow the sequencer half a cycle later (rising-edge flops), so after a
      // restart cal_done and cal_fail read their old value at the first sample: both must have
      // been seen low before either ends the run.
      if (!c_done && !c_fail) seen_low = 1'b1;
      if (seen_low && c_fail) begin cycles = -1; return; end
      if (seen_low && c_done) begin cycles = cyc; return; end
    end
  endtask

  function automatic bit check_cal(input int got_band, input int got_trim, input int e_band,
                                   input int e_trim);
    return got_band == e_band && got_trim == e_trim;
  endfunction

  function automatic bit seq_is(input int q[$], input int a0, input int a1, input int a2,
                                input int a3, input int a4);
    return q.size() == 5 && q[0] == a0 && q[1] == a1 && q[2] == a2 && q[3] == a3 && q[4] == a4;
  endfunction

  // ---------------------------------------------------------------- lock detector alone (i1..i7)
  // ustapll_divcnt and ustapll_lock as the top wires them, with their own lead d_clk_div, reset and
  // controls (the bench drives clear_i, lol_clear_i and phase_en_i; both domains run). The lead's
  // rising edges: the first d_off after a rising edge of clk_ref, each next one d_T after the last;
  // d_step (ns) added once moves every later edge (a phase step); d_one (ns) moves one edge only,
  // d_one_at edges from the edge that set it. d_T = 10 / (1 + e) holds a frequency error e.
  logic       d_clk_div = 1'b0, d_rst_n = 1'b1, d_clear = 1'b0, d_lol_clear = 1'b0, d_phase_en = 1'b1;
  logic       d_lock, d_lol;
  logic [2:0] d_delta;
  real        d_T = 0.0, d_off = -1.5, d_step = 0.0, d_one = 0.0;
  int         d_one_at = -1;
  int         d_edges = 0;   // lead edges made so far

  ustapll_divcnt u_d_cnt (
      .clk_ref, .clk_div(d_clk_div), .rst_ni(d_rst_n), .run_ref_i(1'b1), .run_div_i(1'b1),
      .delta_o(d_delta)
  );
  ustapll_lock #(.LockWin(1024)) u_d_lock (
      .clk_ref, .clk_ref_p_i(clk_ref), .clk_div(d_clk_div), .clk_div_b_i(d_clk_div), .rst_ni(d_rst_n), .run_div_i(1'b1), .clear_i(d_clear),
      .lol_clear_i(d_lol_clear), .phase_en_i(d_phase_en), .delta_i(d_delta), .lock(d_lock),
      .lol(d_lol)
  );

  initial begin
    real t_next, t_edge;
    forever begin
      if (d_T > 0.0) begin
        t_next = 5.0 + 10.0 * $ceil(($realtime + 1.0 - 5.0 - d_off) / 10.0) + d_off;
        while (d_T > 0.0) begin
          if (d_step != 0.0) begin t_next = t_next + d_step; d_step = 0.0; end
          t_edge = t_next;
          if (d_one_at == 0) t_edge = t_edge + d_one;
          if (d_one_at >= 0) d_one_at--;
          #(t_edge - $realtime) d_clk_div = 1'b1;
          d_edges++;
          #(d_T / 2.0) d_clk_div = 1'b0;
          t_next = t_next + d_T;
        end
      end else begin
        #1 d_clk_div = 1'b0;
      end
    end
  end

  // One pulse of the detector's clear_i (or lol_clear_i) at the next falling edge of clk_ref.
  task automatic d_pulse(input bit which_lol);
    @(posedge clk_ref);
    #1;
    if (which_lol) d_lol_clear = 1'b1; else d_clear = 1'b1;
    @(negedge clk_ref);
    #1;
    d_lol_clear = 1'b0;
    d_clear = 1'b0;
  endtask

  // After a clear_i pulse: the falling edge of clk_ref (counted from the clear edge) after which lock
  // is first 1, within n edges (0: never); also how many falling edges lock was 1 and how often it rose.
  int d_first, d_high, d_rises;
  task automatic d_watch(input int n);
    bit last = d_lock;
    d_first = 0; d_high = 0; d_rises = 0;
    for (int i = 1; i <= n; i++) begin
      @(negedge clk_ref);
      #1;
      if (d_lock) begin d_high++; if (d_first == 0) d_first = i; end
      if (d_lock && !last) d_rises++;
      last = d_lock;
    end
  endtask

  // ---------------------------------------------------------------- fbyp against the sequencer (n)
  // One sample a rising edge of clk_ref (mid-cycle: the falling-edge registers are steady): the
  // sequencer's state and latched mode, the preset, whether the clk_ref domain ran at this sample
  // and the previous one (the edge between them was not a reset hold), cal_done (the sequencer's, ahead of its rising-edge pin flop) and fbyp.
  // State encoding of ustapll_seq.sv's state_e, in its order.
  localparam int StManHold = 0, StManRun = 1, StBias = 2, StBand = 3, StGainHi = 4, StGainLo = 5,
                 StTrim = 6, StFail = 7, StFinal = 8, StAcq = 9, StLocked = 10;
  typedef struct packed {
    logic [3:0] state;
    logic [1:0] mode;
    logic [2:0] preset;
    logic       ran;       // run_ref at this sample and at the previous one
    logic       done;
    logic       fbyp;
  } fb_s;
  fb_s fbq_cal[$], fbq_man[$];
  bit  fb_cal_on = 1'b0, fb_man_on = 1'b0;
  bit  run_prev_cal = 1'b0, run_prev_man = 1'b0;
  always @(posedge clk_ref) begin
    if (fb_cal_on)
      fbq_cal.push_back('{state: 4'(dut_cal.u_seq.state_q), mode: dut_cal.u_seq.mode_q, preset: c_preset,
                          ran: run_prev_cal && dut_cal.run_ref, done: dut_cal.cal_done_fall, fbyp: c_fbyp});
    if (fb_man_on)
      fbq_man.push_back('{state: 4'(dut.u_seq.state_q), mode: dut.u_seq.mode_q, preset: preset,
                          ran: run_prev_man && dut.run_ref, done: dut.cal_done_fall, fbyp: fbyp});
    run_prev_cal = dut_cal.run_ref;
    run_prev_man = dut.run_ref;
  end

  // The documented fbyp of a sample; `wrong` corrupts the expectation for the negative cases:
  // 1 fbyp kept 1 through FINAL, 2 fbyp 0 in FAIL, 3 manual mode without the preset's bypass.
  function automatic bit fbyp_expected(input fb_s x, input int wrong);
    if (!x.ran) return 1'b1;                                  // reset and its synchronised hold
    if (x.mode == 2'd0) return (wrong == 3) ? 1'b0 : (x.preset != 3'b000);
    case (int'(x.state))
      StFinal:         return (wrong == 1);
      StAcq, StLocked: return 1'b0;
      StFail:          return (wrong != 2);
      default:         return 1'b1;                           // BIAS, BAND, GAIN, TRIM
    endcase
  endfunction

  // Every sample as documented, and every state of `need` (a mask of 1 << state) visited.
  function automatic bit check_fbyp(input fb_s q[$], input int need, input int wrong);
    int seen = 0;
    if (q.size() == 0) return 1'b0;
    foreach (q[i]) begin
      if (q[i].ran) seen |= (1 << int'(q[i].state));
      if (q[i].fbyp !== fbyp_expected(q[i], wrong)) return 1'b0;
    end
    return (seen & need) == need;
  endfunction

  // Known answer: the samples with fbyp = 0 before the first cal_done (FINAL) number exp_n.
  function automatic bit check_fbyp_final(input fb_s q[$], input int exp_n);
    int n = 0;
    foreach (q[i]) begin
      if (q[i].done) return n == exp_n;
      if (q[i].ran && !q[i].fbyp) n++;
    end
    return 1'b0;
  endfunction

  // ---------------------------------------------------------------- reset words as parameters (o)
  // dut_p: KRst/FracRst/ModRst = 42/2/3 (N+alpha = 10+2/3 at reset); dut_q: 33/9/4, f >= MOD, taken as
  // MOD - 1 = 3 like a commit (N+alpha = (33 + 3/4)/4); dut_s: KRst = 8 (ratio 2 saturated to 4) and
  // ModRst = 0 (taken as 1). Manual mode, no preset, no register write.
  logic       p_rst_n = 1'b1;
  logic [3:0] p_ratio, p_sel, q_ratio, q_sel, s_ratio, s_sel;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [3:0] p_band, p_cptrim, q_band, q_cptrim, s_band, s_cptrim;
  logic [1:0] p_kvco, q_kvco, s_kvco;
  logic [2:0] p_preset, q_preset, s_preset;
  logic       p_en, p_fbyp, p_lock, p_lol, p_done, p_fail, p_sat;
  logic       q_en, q_fbyp, q_lock, q_lol, q_done, q_fail, q_sat;
  logic       s_en, s_fbyp, s_lock, s_lol, s_done, s_fail, s_sat;
  /* verilator lint_on UNUSEDSIGNAL */
  ustapll_logic #(.KRst(8'd42), .FracRst(12'd2), .ModRst(12'd3), .ModeRst(2'd0), .PresetCodeRst(3'b000)) dut_p (
      .clk_ref, .clk_ref_b(clk_ref), .clk_ref_p(clk_ref), .clk_div(1'b0), .clk_div_b(1'b0), .rst_n(p_rst_n), .reg_we(1'b0), .reg_addr(4'd0), .reg_wdata(8'd0),
      .ratio(p_ratio), .sel(p_sel), .band(p_band), .kvco(p_kvco), .cptrim(p_cptrim), .preset(p_preset),
      .en(p_en), .fbyp(p_fbyp), .lock(p_lock), .lol(p_lol), .cal_done(p_done), .cal_fail(p_fail),
      .ratio_sat(p_sat));
  ustapll_logic #(.KRst(8'd33), .FracRst(12'd9), .ModRst(12'd4), .ModeRst(2'd0), .PresetCodeRst(3'b000)) dut_q (
      .clk_ref, .clk_ref_b(clk_ref), .clk_ref_p(clk_ref), .clk_div(1'b0), .clk_div_b(1'b0), .rst_n(p_rst_n), .reg_we(1'b0), .reg_addr(4'd0), .reg_wdata(8'd0),
      .ratio(q_ratio), .sel(q_sel), .band(q_band), .kvco(q_kvco), .cptrim(q_cptrim), .preset(q_preset),
      .en(q_en), .fbyp(q_fbyp), .lock(q_lock), .lol(q_lol), .cal_done(q_done), .cal_fail(q_fail),
      .ratio_sat(q_sat));
  ustapll_logic #(.KRst(8'd8), .FracRst(12'd0), .ModRst(12'd0), .ModeRst(2'd0), .PresetCodeRst(3'b000)) dut_s (
      .clk_ref, .clk_ref_b(clk_ref), .clk_ref_p(clk_ref), .clk_div(1'b0), .clk_div_b(1'b0), .rst_n(p_rst_n), .reg_we(1'b0), .reg_addr(4'd0), .reg_wdata(8'd0),
      .ratio(s_ratio), .sel(s_sel), .band(s_band), .kvco(s_kvco), .cptrim(s_cptrim), .preset(s_preset),
      .en(s_en), .fbyp(s_fbyp), .lock(s_lock), .lol(s_lol), .cal_done(s_done), .cal_fail(s_fail),
      .ratio_sat(s_sat));

  // Known answers: ratio and sel after updates 1..16 from reset, from the MASH 1-1-1 and DWA equations
  // of the modules' headers evaluated apart from the RTL (for 10+2/3 the modulator's c is that of test
  // (a); for 8.4375, c = 0 0 0 0 3 -2 3 -1 2 0 1 0 3 -2 3 -1).
  function automatic bit check_seq(input int r[$], input int sl[$], input int e_r[16], input int e_s[16]);
    if (r.size() < 16 || sl.size() < 16) return 1'b0;
    for (int i = 0; i < 16; i++) if (r[i] != e_r[i] || sl[i] != e_s[i]) return 1'b0;
    return 1'b1;
  endfunction

  // The commit's sanitising: dut's modulator words after writing f and MOD (0x1..0x4).
  task automatic commit_fm(input int f, input int m);
    wr(4'h1, 8'(f)); wr(4'h2, 8'(f >> 8)); wr(4'h3, 8'(m)); wr(4'h4, 8'(m >> 8));
  endtask

  // ---------------------------------------------------------------- the tests
  int   P, L, m, sumy;
  bit   ok, ok2;
  int   lag[4];
  int   cmin, cmax;
  real  dmin, dmax;
  int   yneg[$], ydbl[$], nthermo[$];
  longint t0;

  // All locals of the test sequence are automatic (a task automatic), so declarations with
  // initializers inside loops are evaluated on every pass.
  initial run_all();

  task automatic run_all();
    // ---------------- (f) reset values, synchronised release
    #1 rst_n = 1'b0;                 // asynchronous reset, no clock edge before t = 5
    fb_man_on = 1'b1;                // (n): fbyp of the manual dut over (f) and (h)
    #1 ok = check_reset(9, 3'b010);
    #10 ok &= check_reset(9, 3'b010);   // still in reset after edges at 5 and 10
    #21 rst_n = 1'b1;                // t = 33: the falling edges at 40 and 50 release the domain
    #2 ok &= check_reset(9, 3'b010);    // t = 35
    @(negedge clk_ref); #1 ok &= check_reset(9, 3'b010) && !dut.run_ref;  // 40: first flop
    @(negedge clk_ref); #1 ok &= check_reset(9, 3'b010) && dut.run_ref;   // 50: released
    // update 1 at 60: sel = F[0] = 0000; update 2 at 70: sel = F[1] = 0001 (K = 37: j = 1)
    @(negedge clk_ref); #1 ok &= (preset == 3'b010) && (sel == 4'b0000);  // edge 1
    @(negedge clk_ref); #1 ok &= (preset == 3'b010) && (sel == 4'b0001);  // edge 2
    @(negedge clk_ref); #1 ok &= (preset == 3'b010);   // edge 3
    @(negedge clk_ref); #1 ok &= (preset == 3'b000);   // edge 4: released
    ok &= (en == 1'b1 && band == 4'd8 && kvco == 2'd2 && cptrim == 4'd8);
    // (g) part: wrong reset expectations must fail.
    rst_n = 1'b0;
    #1 ok &= check_reset(9, 3'b010);
    expect_reject("reset checker, ratio expected doubled (18)", check_reset(18, 3'b010));
    expect_reject("reset checker, preset expected 001 instead of 010", check_reset(9, 3'b001));
    rst_n = 1'b1;
    repeat (2) @(negedge clk_ref);   // synchronised release
    report("(f) reset values, release at the 2nd falling edge, update 1 at the 3rd, preset at the 6th", ok);

    // ---------------- (h) register map
    wr(4'h6, 8'h3B);                 // band 11, kvco 3 (the reset value is 2)
    wr(4'h7, 8'h05);                 // cptrim 5
    wr(4'h8, 8'h04);                 // preset code 100
    wr(4'h9, 8'd6);                  // 6 preset cycles
    wr(4'h5, 8'b1000_0001);          // restart, en = 0, step 1/4
    @(negedge clk_ref);              // restart edge: preset = code
    #1 ok = (band == 4'd11 && kvco == 2'd3 && cptrim == 4'd5 && en == 1'b0 && preset == 3'b100);
    for (int e = 1; e <= 6; e++) begin
      @(negedge clk_ref);
      #1 ok &= (preset == ((e < 6) ? 3'b100 : 3'b000));
    end
    wr(4'hA, 8'hFF);                 // reserved: ignored
    #1 ok &= (band == 4'd11 && kvco == 2'd3 && cptrim == 4'd5 && ratio inside {[8:11]});
    wr(4'h6, 8'h28); wr(4'h7, 8'h08); wr(4'h8, 8'h02); wr(4'h9, 8'd4);
    wr(4'h5, 8'b0000_1001);          // en = 1, step 1/4, no restart
    #1 ok &= (band == 4'd8 && kvco == 2'd2 && cptrim == 4'd8 && en == 1'b1);
    report("(h) register map reaches the outputs", ok);
    fb_man_on = 1'b0;

    // ---------------- (d) Table I pattern: N+alpha = 3.25 + 4 = 7.25 at step 1/4 (K = 29, f = 0, MOD = 1);
    // the paper's 3.25 needs ratio 3, below the divider's 4..15 (it saturates: test (j)).
    start_run(29, 0, 1, 1'b1, 12);
    ok = check_table1(rq, sq, r0, 1'b0, 4);
    $display("     7.25: R[0]=%0d ratio[1..8]=%0d %0d %0d %0d %0d %0d %0d %0d sel[1..8]=%b %b %b %b %b %b %b %b",
             r0, rq[0], rq[1], rq[2], rq[3], rq[4], rq[5], rq[6], rq[7],
             4'(sq[0]), 4'(sq[1]), 4'(sq[2]), 4'(sq[3]), 4'(sq[4]), 4'(sq[5]), 4'(sq[6]), 4'(sq[7]));
    expect_reject("Table I checker, channel order reversed", check_table1(rq, sq, r0, 1'b1, 4));
    expect_reject("Table I checker, pattern without the offset of 4", check_table1(rq, sq, r0, 1'b0, 0));
    report("(d) N+alpha = 7.25 gives the Table I barrel-shift pattern (offset by 4)", ok);

    // ---------------- (a) exact mean over a full period, with known answers
    ok = 1'b1;
    begin
      // {K, f, MOD, step 1/4, expected period, first 16 c}
      int cfg[4][4] = '{'{37, 200, 1000, 1}, '{9, 300, 1000, 0}, '{42, 2, 3, 1}, '{32, 0, 1, 1}};
      int exp_p[4] = '{5, 20, 9, 1};
      int exp_c[4][16] = '{
        '{0, 0, 0, 0, 0, 2, -2, 1, 0, 0, 2, -2, 1, 0, 0, 2},
        '{0, 0, 0, 0, 1, 0, 0, 0, 1, 1, -1, 0, 2, -2, 3, -2},
        '{0, 0, 0, 0, 2, 0, 1, 0, 1, 1, 0, 1, 0, 2, 0, 1},
        '{0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0}};
      for (int t = 0; t < 4; t++) begin
        int yr[$];
        bit okt;
        start_run(cfg[t][0], cfg[t][1], cfg[t][2], cfg[t][3][0], 120);
        P = mash_period();
        okt = (P == exp_p[t]);
        for (int i = 0; i < 16; i++) okt &= (yq[i] - cfg[t][0] == exp_c[t][i]);
        okt &= check_mean(yq, 3, P, cfg[t][0], cfg[t][1], cfg[t][2]);
        // the four channel ratios rebuilt from the outputs: sum_i DivN_i[k] (or R[k] at step 1)
        for (int k = 1; k + 1 < sq.size(); k++)
          yr.push_back(cfg[t][3][0] ? 4 * rq[k - 1] + pop4(sq[k]) - pop4(sq[k - 1]) : rq[k - 1]);
        sumy = 0;
        for (int i = 3; i < 3 + P; i++) sumy += yq[i];
        m = 1;
        if (cfg[t][3][0]) while ((m * sumy) % 4 != 0) m *= 2;
        L = m * P;
        okt &= check_mean(yr, 3, L, cfg[t][0], cfg[t][1], cfg[t][2]);
        $display("     K=%0d f=%0d MOD=%0d step=%s: period %0d, full period %0d, mean y/Q = %0.6f (N+alpha = %0.6f)",
                 cfg[t][0], cfg[t][1], cfg[t][2], cfg[t][3][0] ? "1/4" : "1", P, L,
                 real'(sumy) / P / (cfg[t][3][0] ? 4.0 : 1.0),
                 (cfg[t][0] + real'(cfg[t][1]) / cfg[t][2]) / (cfg[t][3][0] ? 4.0 : 1.0));
        ok &= okt;
        if (t == 0) begin
          // (g) part: sign-swapped and doubled modulator output must fail the mean check.
          yneg.delete(); ydbl.delete();
          foreach (yq[i]) begin
            yneg.push_back(2 * cfg[t][0] - yq[i]);
            ydbl.push_back(cfg[t][0] + 2 * (yq[i] - cfg[t][0]));
          end
          expect_reject("mean checker, 9.3 with the sign of c swapped",
                        check_mean(yneg, 3, P, cfg[t][0], cfg[t][1], cfg[t][2]));
          expect_reject("mean checker, 9.3 with c doubled",
                        check_mean(ydbl, 3, P, cfg[t][0], cfg[t][1], cfg[t][2]));
        end
      end
    end
    report("(a) exact mean over a full period (9.3 at 1/4 and 1, 10+2/3, 8.0)", ok);

    // ---------------- (b) range, and (c) equal share at 617/1000
    ok = 1'b1;
    for (int t = 0; t < 4; t++) begin
      // 9.3 at step 1/4 and at step 1, then 617/1000 (reaches both ends) at both steps
      int K = (t % 2 == 0) ? 37 : 9;
      int f = (t == 0) ? 200 : (t == 1) ? 300 : 617;
      bit q4 = (t % 2 == 0);
      start_run(K, f, 1000, q4, (t < 2) ? 60 : 2100);
      cmin = 1000; cmax = -1000; dmin = 1.0e9; dmax = -1.0e9;
      for (int i = 3; i < yq.size(); i++) begin
        real d = (real'(yq[i]) - (K + f / 1000.0)) / (q4 ? 4.0 : 1.0);
        if (yq[i] - K < cmin) cmin = yq[i] - K;
        if (yq[i] - K > cmax) cmax = yq[i] - K;
        if (d < dmin) dmin = d;
        if (d > dmax) dmax = d;
      end
      ok &= check_range(yq, 3, K, -3, 4, t >= 2);
      ok &= (dmin > (q4 ? -1.0 : -4.0)) && (dmax < (q4 ? 1.0 : 4.0));
      $display("     K=%0d f=%0d/1000 step=%s: c in %0d..%0d, y/Q-K/Q in %0.2f..%0.2f, y/Q-(N+alpha) in %0.4f..%0.4f",
               K, f, q4 ? "1/4" : "1", cmin, cmax, cmin / (q4 ? 4.0 : 1.0),
               cmax / (q4 ? 4.0 : 1.0), dmin, dmax);
      if (t == 2) begin
        // (g) part: doubled and sign-swapped c must fail the range check.
        yneg.delete(); ydbl.delete();
        foreach (yq[i]) begin
          yneg.push_back(2 * K - yq[i]);
          ydbl.push_back(K + 2 * (yq[i] - K));
        end
        expect_reject("range checker, 617/1000 with the sign of c swapped",
                      check_range(yneg, 3, K, -3, 4, 1'b0));
        expect_reject("range checker, 617/1000 with c doubled", check_range(ydbl, 3, K, -3, 4, 1'b0));
      end
    end
    report("(b) modulator swing -0.75..+1.0 at step 1/4 and -3..+4 at step 1", ok);

    // ---------------- (c) equal share over full periods: 617/1000, 9.3, 10+2/3 (step 1/4)
    ok = 1'b1;
    begin
      int cfgc[3][3] = '{'{37, 617, 1000}, '{37, 200, 1000}, '{42, 2, 3}};
      for (int t = 0; t < 3; t++) begin
        start_run(cfgc[t][0], cfgc[t][1], cfgc[t][2], 1'b1, 30);
        P = mash_period();
        if (P < 0) begin
          start_run(cfgc[t][0], cfgc[t][1], cfgc[t][2], 1'b1, 2100);
          P = mash_period();
        end
        sumy = 0;
        for (int i = 3; i < 3 + P; i++) sumy += yq[i];
        m = 1;
        while ((m * sumy) % 4 != 0) m *= 2;
        L = m * P;
        start_run(cfgc[t][0], cfgc[t][1], cfgc[t][2], 1'b1, 3 + L + 4);
        ok &= check_share(nq, rq, sq, 3, L, lag);
        $display("     K=%0d f=%0d MOD=%0d: full period %0d, lag-edge counts ch0..3 = %0d %0d %0d %0d",
                 cfgc[t][0], cfgc[t][1], cfgc[t][2], L, lag[0], lag[1], lag[2], lag[3]);
        if (t == 0) begin
          // (g) part: a thermometer choice (channels 0..j-1, no rotation) must fail.
          int rt[$], st[$];
          int fth;
          nthermo.delete();
          fth = 0;
          st.push_back(0);
          foreach (yq[i]) begin
            int j = yq[i] & 3;
            int nv = (j >= 1 ? 1 : 0) | (j >= 2 ? 2 : 0) | (j >= 3 ? 4 : 0);
            nthermo.push_back(nv);
            rt.push_back(yq[i] >>> 2);
            st.push_back(fth);          // flags would no longer be 0/1; keep them at 0
          end
          expect_reject("equal-share checker, thermometer choice (no rotation)",
                        check_share(nthermo, rt, st, 3, L, lag));
        end
      end
    end
    report("(c) every channel takes the extra count equally often over a full period", ok);

    // ---------------- (e) ratio / sel look-ahead and the edge window
    start_run(37, 200, 1000, 1'b1, 4);
    monitor_on = 1'b1;
    off_edge_changes = 0;
    all_changes = 0;
    start_run(37, 617, 1000, 1'b1, 400);
    monitor_on = 1'b0;
    ok = check_lookahead(yq, rq, sq, nq, 1'b1, 0) && (off_edge_changes == 0) && (all_changes > 100);
    expect_reject("look-ahead checker, ratio paired with the same update's sel",
                  check_lookahead(yq, rq, sq, nq, 1'b1, 1));
    expect_reject("look-ahead checker, ratio paired two updates late",
                  check_lookahead(yq, rq, sq, nq, 1'b1, -1));
    start_run(9, 617, 1000, 1'b0, 400);
    ok &= check_lookahead(yq, rq, sq, nq, 1'b0, 0);
    $display("     changes of ratio/sel: %0d, of which away from their edge (sel falling, ratio rising): %0d",
             all_changes, off_edge_changes);
    report("(e) ratio = R[k+1] with sel = F[k]; sel changes only at falling edges, ratio only at rising edges", ok);

    // ---------------- (g) every checker fails on a wrong answer
    report("(g) every checker rejects its corrupted or wrong-expectation input", neg_ok);

    // ---------------- (i) lock detector in the top: the window, loss of lock, lol_clear, the phase
    // criterion on at step 1/4 and off at step 1 (phase_en_i = the step bit), no lock when stopped
    div_align = 1'b1;
    div_off = -1.5;                  // lead 1.5 ns before t_ref, at the reference frequency, running before ..
    div_period = 10.0;
    repeat (10) @(posedge clk_ref);
    wr(4'h5, 8'b1000_1001);          // .. the restart (step 1/4), which restarts the window
    t0 = 0;
    ok = 1'b1;
    for (int cyc = 1; cyc <= 1100; cyc++) begin
      @(posedge clk_ref);
      if (lock && t0 == 0) t0 = cyc;
    end
    $display("     lock seen %0d reference cycles after the restart write (a 1024-cycle window)", t0);
    ok &= (t0 >= 1024 && t0 <= 1027) && lock && !lol;
    div_period = 9.0;                // 11 % fast
    repeat (40) @(posedge clk_ref);
    $display("     after 40 cycles at 11 %% fast: lock=%0d lol=%0d", lock, lol);
    ok &= !lock && lol;
    ok2 = lol;
    wr(4'h5, 8'b0100_1001);          // lol_clear: pulse after the writing edge, acts one edge later
    @(negedge clk_ref);
    #1 ok &= dut.lol_fall == 1'b0;
    @(posedge clk_ref);              // the pin: its rising-edge flop, half a cycle later
    #1 ok &= !lol && ok2;
    div_period = 0.0;
    repeat (3) @(posedge clk_ref);
    div_off = 0.3;                   // lead 0.3 ns after t_ref: outside the phase criterion
    div_period = 10.0;
    repeat (10) @(posedge clk_ref);
    wr(4'h5, 8'b1000_1000);          // restart at step 1: the phase is not judged
    t0 = 0;
    for (int cyc = 1; cyc <= 1100; cyc++) begin
      @(posedge clk_ref);
      if (lock && t0 == 0) t0 = cyc;
    end
    $display("     lead 0.3 ns after t_ref, step 1: lock seen %0d cycles after the restart", t0);
    ok &= (t0 >= 1024 && t0 <= 1027) && lock;
    wr(4'h5, 8'b1000_1001);          // restart at step 1/4: the phase is judged
    t0 = 0;
    for (int cyc = 1; cyc <= 2100; cyc++) begin
      @(posedge clk_ref);
      if (lock) t0 = cyc;
    end
    $display("     lead 0.3 ns after t_ref, step 1/4: last cycle with lock = %0d (0: never)", t0);
    ok &= (t0 <= 2);                 // lock may read 1 until the restart acts
    div_period = 0.0;                // stopped
    repeat (1100) @(posedge clk_ref);
    ok &= !lock;
    div_align = 1'b0;
    report("(i) lock after a 1024-cycle window, loss at 11 % fast, lol_clear; phase judged at step 1/4 only", ok);

    // ---------------- (i1)..(i7) the detector alone (ustapll_divcnt + ustapll_lock, W = 1024)
    begin
      int n_drop;
      real e;
      d_rst_n = 1'b0;
      #1 d_rst_n = 1'b1;
      ok = !d_lock && !d_lol;
      // (i1) lock at exactly W: lead 1.5 ns before t_ref at the reference frequency through the clear
      d_off = -1.5; d_T = 10.0; d_phase_en = 1'b1;
      repeat (20) @(posedge clk_ref);
      d_pulse(0);
      d_watch(1100);
      $display("     (i1) lock after falling edge %0d of the clear (W = 1024), held %0d of 1100", d_first, d_high);
      ok &= (d_first == 1024) && (d_high == 1100 - 1023) && !d_lol;
      report("(i1) the detector: lock at exactly W = 1024 falling edges after clear", ok);

      // (i2) 1/(W-1) fast and slow: no lock by the count alone (phase off) nor with the phase
      ok = 1'b1;
      for (int sgn = 0; sgn < 2; sgn++)
        for (int en = 0; en < 2; en++) begin
          e = (sgn == 0 ? 1.0 : -1.0) / 1023.0;
          d_T = 10.0 / (1.0 + e);
          d_phase_en = en[0];
          repeat (20) @(posedge clk_ref);
          d_pulse(0);
          d_watch(4096);
          $display("     (i2) e = %.1f ppm, phase %s: first lock at edge %0d of 4096 (0: never)", e * 1e6,
                   en ? "judged" : "off", d_first);
          ok &= (d_first == 0);
        end
      report("(i2) the detector: no lock at 1/(W-1) = 978 ppm either sign, by the count alone and with the phase", ok);

      // (i3) 1/(2W): the count alone locks (a slip every 2W cycles), the phase criterion never
      ok = 1'b1;
      e = 1.0 / 2048.0;
      d_T = 10.0 / (1.0 + e);
      d_phase_en = 1'b0;
      repeat (20) @(posedge clk_ref);
      d_pulse(0);
      d_watch(8192);
      $display("     (i3) e = +488 ppm, phase off: lock rose %0d times, high %0d of 8192 edges", d_rises, d_high);
      ok &= (d_rises >= 3 && d_rises <= 4) && (d_high >= 3 * 1018 && d_high <= 4 * 1024) && d_lol;
      for (int sgn = 0; sgn < 2; sgn++) begin
        e = (sgn == 0 ? 1.0 : -1.0) / 2048.0;
        d_T = 10.0 / (1.0 + e);
        d_phase_en = 1'b1;
        repeat (20) @(posedge clk_ref);
        d_pulse(0);
        d_watch(8192);
        $display("     (i3) e = %.1f ppm, phase judged: first lock at edge %0d of 8192 (0: never)", e * 1e6, d_first);
        ok &= (d_first == 0);
      end
      e = 1.0 / 2252.8;              // 1/(2.2 W), 444 ppm: about 1126 lead edges in the low half, so it locks
      d_T = 10.0 / (1.0 + e);
      repeat (20) @(posedge clk_ref);
      d_pulse(0);
      d_watch(9011);
      $display("     (i3) e = %.1f ppm, phase judged: lock rose %0d times, high %0d of 9011 edges", e * 1e6, d_rises, d_high);
      ok &= (d_rises >= 3 && d_rises <= 5) && (d_high > 0 && d_high <= 5 * 110);
      report("(i3) the detector: at 1/(2W) = 488 ppm the count alone locks, the phase criterion never; at 444 ppm it does", ok);

      // (i4) static phases and steps either side of the criterion's edges (t_ref and t_ref - 5 ns)
      ok = 1'b1;
      d_T = 0.0; repeat (3) @(posedge clk_ref);
      d_off = -0.3; d_T = 10.0; d_phase_en = 1'b1;        // inside, 0.3 ns before t_ref
      repeat (20) @(posedge clk_ref);
      d_pulse(1);
      d_pulse(0);
      d_watch(1100);
      ok &= (d_first == 1024) && !d_lol;
      $display("     (i4) lead at t_ref - 0.3 ns: lock at edge %0d", d_first);
      @(posedge clk_ref); #0.5 d_step = 0.6;             // every later edge at t_ref + 0.3 ns: outside
      n_drop = 0;
      for (int i = 1; i <= 20 && n_drop == 0; i++) begin
        @(negedge clk_ref); #1;
        if (!d_lock) n_drop = i;
      end
      $display("     (i4) step to t_ref + 0.3 ns: lock fell at falling edge %0d after the step, lol %0d", n_drop, d_lol);
      ok &= (n_drop >= 4 && n_drop <= 6) && d_lol;
      d_watch(3072);
      ok &= (d_first == 0);
      @(posedge clk_ref); #0.5 d_step = -0.6;            // back to t_ref - 0.3 ns
      d_watch(1100);
      $display("     (i4) step back to t_ref - 0.3 ns: lock at falling edge %0d after the step, lol %0d", d_first, d_lol);
      ok &= (d_first >= 1024 + 4 && d_first <= 1024 + 6) && d_lol;
      d_T = 0.0; repeat (3) @(posedge clk_ref);
      d_off = -4.7; d_T = 10.0;                           // inside, 0.3 ns after the falling edge before t_ref
      repeat (20) @(posedge clk_ref);
      d_pulse(0);
      d_watch(1100);
      $display("     (i4) lead at t_ref - 4.7 ns: lock at edge %0d", d_first);
      ok &= (d_first == 1024);
      d_T = 0.0; repeat (3) @(posedge clk_ref);
      d_off = -5.3; d_T = 10.0;                           // outside, 0.3 ns before that falling edge
      repeat (20) @(posedge clk_ref);
      d_pulse(0);
      d_watch(3072);
      $display("     (i4) lead at t_ref - 5.3 ns: first lock at edge %0d of 3072 (0: never)", d_first);
      ok &= (d_first == 0);
      d_T = 0.0; repeat (3) @(posedge clk_ref);
      d_off = 0.3; d_T = 10.0; d_phase_en = 1'b0;         // outside, phase off: the count alone locks
      repeat (20) @(posedge clk_ref);
      d_pulse(0);
      d_watch(1100);
      $display("     (i4) lead at t_ref + 0.3 ns, phase off: lock at edge %0d", d_first);
      ok &= (d_first == 1024);
      d_phase_en = 1'b1;
      d_watch(10);
      ok &= !d_lock;
      report("(i4) the detector: static phases 0.3 ns inside and outside t_ref and t_ref - 5 ns, steps out and back", ok);

      // (i5) one lead edge in the reference's high half is caught (the stretch), then lock again
      ok = 1'b1;
      d_T = 0.0; repeat (3) @(posedge clk_ref);
      d_off = -1.5; d_T = 10.0; d_phase_en = 1'b1;
      repeat (20) @(posedge clk_ref);
      d_pulse(1);
      d_pulse(0);
      d_watch(1030);
      ok &= d_lock && !d_lol;
      @(posedge clk_ref); #0.5 d_one = 2.0; d_one_at = 2;   // one edge at t_ref + 0.5 ns
      d_watch(20);
      $display("     (i5) one edge at t_ref + 0.5 ns: lock high %0d of the next 20 edges, lol %0d", d_high, d_lol);
      ok &= !d_lock && d_lol && d_high >= 2 && d_high <= 8;
      d_watch(1100);
      ok &= d_first > 0 && d_lock;
      report("(i5) the detector: a single lead edge in the reference's high half drops lock", ok);

      // (i6) lol sticky: kept through relock and clear_i, cleared by lol_clear_i (lock kept)
      ok = d_lol && d_lock;
      d_pulse(0);
      ok &= d_lol && !d_lock;
      d_watch(1100);
      ok &= (d_first == 1024) && d_lol;
      d_pulse(1);
      ok &= !d_lol && d_lock;
      report("(i6) the detector: lol kept through relock and clear, cleared by lol_clear, lock kept", ok);

      // (i7) lead stopped: lock falls (count 0) and never returns; reset clears lock and lol
      d_T = 0.0;
      d_watch(2048);
      ok = (d_high <= 4) && !d_lock && d_lol;
      d_rst_n = 1'b0;
      #1 ok &= !d_lock && !d_lol;
      d_rst_n = 1'b1;
      report("(i7) the detector: no lock with the lead stopped; reset clears lock and lol", ok);
    end

    // ---------------- (j) ratio saturated to 4..15, sticky flag
    begin
      int n_zero = 0, n_out = 0, n_sat = 0, n_bad = 0;
      start_run(61, 500, 1000, 1'b1, 400);     // N+alpha = 15.375
      for (int u = 0; u < rq.size(); u++) begin
        if (rq[u] == 0) n_zero++;
        if (rq[u] < 4 || rq[u] > 15) n_out++;
      end
      // R[u] from y[u]: floor(y/4) + N_3, saturated (look-ahead pairing of test (e))
      for (int k = 1; k < yq.size(); k++) begin
        int r_raw = (yq[k - 1] >>> 2) + int'(nq[k - 1][3]);
        int r_exp = (r_raw > 15) ? 15 : (r_raw < 4) ? 4 : r_raw;
        if (r_raw > 15) n_sat++;
        if (rq[k - 1] != r_exp) n_bad++;
      end
      ok = (n_zero == 0) && (n_out == 0) && (n_bad == 0) && (n_sat > 0) && ratio_sat;
      $display("     15.375: %0d of %0d updates saturated to 15, ratio 0: %0d, outside 4..15: %0d, mismatches: %0d, ratio_sat=%0d",
               n_sat, rq.size() - 1, n_zero, n_out, n_bad, ratio_sat);
      wr(4'h0, 8'd37);                         // back in range, no restart
      wr(4'h5, 8'b0001_1001);                  // sat_clear
      repeat (3) @(negedge clk_ref);
      #1 ok &= !ratio_sat;
      repeat (50) @(negedge clk_ref);
      #1 ok &= !ratio_sat;
      start_run(13, 0, 1, 1'b1, 12);           // 3.25: ratio 3 wanted, saturated to 4
      ok2 = ratio_sat;
      foreach (rq[u]) if (rq[u] != 4) ok2 = 1'b0;
      ok &= ok2 && (r0 == 4);
      start_run(37, 200, 1000, 1'b1, 8);       // restart clears the flag
      ok &= !ratio_sat;
    end
    report("(j) ratio saturated to 4..15 (15.375 and 3.25), never 0; sticky ratio_sat, sat_clear", ok);

    // ---------------- (k) f and MOD taken atomically at the commit (write of 0x4)
    begin
      int n_mixed = 0, n_above = 0;
      bit staged_ok;
      start_run(37, 200, 1000, 1'b1, 50);
      fork
        begin : mon
          forever begin
            @(negedge clk_ref); #0.1;
            if (!((dut.frac == 12'd200 && (dut.mod_m1 + 12'd1) == 12'd1000) ||
                  (dut.frac == 12'd1 && (dut.mod_m1 + 12'd1) == 12'd3))) n_mixed++;
            if (dut.u_mash.acc1_q >= (dut.mod_m1 + 12'd1) || dut.u_mash.acc2_q >= (dut.mod_m1 + 12'd1) ||
                dut.u_mash.acc3_q >= (dut.mod_m1 + 12'd1)) n_above++;
          end
        end
        begin
          wr(4'h1, 8'd1); wr(4'h2, 8'd0); wr(4'h3, 8'd3);
          repeat (5) @(negedge clk_ref);
          staged_ok = (dut.frac == 12'd200 && (dut.mod_m1 + 12'd1) == 12'd1000);
          wr(4'h4, 8'd0);                      // commit: f = 1, MOD = 3
          repeat (2000) @(negedge clk_ref);
        end
      join_any
      disable mon;
      ok = staged_ok && (n_mixed == 0) && (n_above == 0) && dut.frac == 12'd1 && (dut.mod_m1 + 12'd1) == 12'd3;
      $display("     staged words kept until the commit: %0d; mixed (f, MOD) pairs seen: %0d; accumulator >= MOD: %0d",
               staged_ok, n_mixed, n_above);
      wr(4'h1, 8'd5); wr(4'h2, 8'd0); wr(4'h3, 8'd3); wr(4'h4, 8'd0);   // f = 5 >= MOD = 3
      repeat (2) @(negedge clk_ref);
      ok &= (dut.frac == 12'd2 && (dut.mod_m1 + 12'd1) == 12'd3);
      wr(4'h1, 8'd200); wr(4'h2, 8'd0); wr(4'h3, 8'hE8); wr(4'h4, 8'h03);
      repeat (2) @(negedge clk_ref);
      ok &= (dut.frac == 12'd200 && (dut.mod_m1 + 12'd1) == 12'd1000);
    end
    report("(k) f and MOD change together at the commit; no accumulator above MOD; f < MOD enforced", ok);

    // ---------------- (l) synchronised release in each domain; writes during the release ignored
    begin
      int e_ref = 0, e_div = 0;
      div_period = 7.0;
      #0.7 rst_n = 1'b0;
      #7 ok = !dut.run_ref && !dut.run_div && check_reset(9, 3'b010);
      @(posedge clk_ref);
      reg_we <= 1'b1; reg_addr <= 4'h6; reg_wdata <= 8'h23;   // band 3, at the edge of the release
      rst_n <= 1'b1;
      fork
        begin repeat (2) @(negedge clk_ref); #0.1 e_ref = dut.run_ref; end
        begin @(negedge clk_ref); #0.1 ok &= !dut.run_ref; end
        begin @(posedge clk_div); #0.1 ok &= !dut.run_div; @(posedge clk_div); #0.1 e_div = dut.run_div; end
      join
      reg_we <= 1'b0;
      ok &= (e_ref == 1) && (e_div == 1) && (band == 4'd8);   // the write at the held edges is lost
      wr(4'h6, 8'h23);
      ok &= (band == 4'd3);
      wr(4'h6, 8'h28);
      div_period = 0.0;
    end
    report("(l) reset release at the 2nd edge of clk_ref (falling) and of clk_div (rising)", ok);

    // ---------------- (m) calibration: band search, trim, release, lock, loss and recalibration
    begin
      // The sequencer's calibration in mode 3: cal_done at the CalCycles-th falling edge after
      // the synchronised release's edge (the header of rtl/ustapll_seq.sv: BIAS + BAND + GAIN +
      // TRIM + FINAL), which is the second falling edge after rst_n rises; the pin's rising-edge
      // flop takes it at the next rising edge, and run_cal, sampling at rising edges, reads it at the
      // one after: CalCycles + 4 after rst_n rises.
      localparam int CalCycles = 2362;
      int cyc_done, t_lock, b_exp, c_exp;
      // case 1: 9.3 (reset registers), bands 770 + 25 b MHz, Kvco 303 MHz/V (x = 7.00 by the rule:
      // 4 + c = 7, trim 3, half a code from either boundary)
      vco_f0 = 770.0; vco_step = 25.0; vco_kvco = 303.0; lock_err = 0.0;
      vco_on = 1'b1;
      c_rst_n = 1'b0;
      fb_cal_on = 1'b1;              // (n): fbyp of dut_cal over (m1) to (m3)
      #20 c_rst_n = 1'b1;
      run_cal(3500, cyc_done);
      b_exp = exp_band(930.0); c_exp = exp_trim(9.3);
      ok = (cyc_done == CalCycles + 4) && check_cal(int'(c_band), int'(c_cptrim), b_exp, c_exp)
           && cal_hold_ok && seq_is(cal_seq, 3'b010, 3'b100, 3'b001, 3'b010, 3'b000) && !c_fail;
      $display("     9.3: cal_done after %0d cycles, band %0d (expected %0d), cptrim %0d (expected %0d), presets %0d entries, hold ok %0d",
               cyc_done, c_band, b_exp, c_cptrim, c_exp, cal_seq.size(), cal_hold_ok);
      expect_reject("calibration checker, band one higher", check_cal(int'(c_band), int'(c_cptrim), b_exp + 1, c_exp));
      expect_reject("calibration checker, trim one lower", check_cal(int'(c_band), int'(c_cptrim), b_exp, c_exp - 1));
      expect_reject("calibration length, one cycle more", cyc_done + 1 == CalCycles + 4);
      expect_reject("calibration length, the earlier sequencer's 2114 + trim", cyc_done == 2114 + c_exp + 4);
      t_lock = 0;
      for (int cyc = 1; cyc <= 1500; cyc++) begin
        @(posedge clk_ref);
        if (c_lock && t_lock == 0) t_lock = cyc;
      end
      ok &= (t_lock > 0) && c_lock && c_done && (c_ratio inside {[8:11]});
      $display("     lock %0d cycles after cal_done", t_lock);
      // disturbance: the loop's frequency 2 % off -> loss of lock -> recalibration
      lock_err = 0.02;
      t0 = 0;
      for (int cyc = 1; cyc <= 300; cyc++) begin
        @(posedge clk_ref);
        if (!c_done && t0 == 0) t0 = cyc;
      end
      ok &= (t0 > 0) && c_lol && !c_lock && (c_preset == 3'b010) && (c_ratio == 4'd4);
      $display("     2 %% disturbance: recalibration started %0d cycles later, lol=%0d", t0, c_lol);
      lock_err = 0.0;
      run_cal(3500, cyc_done);
      ok &= (cyc_done > 0) && check_cal(int'(c_band), int'(c_cptrim), b_exp, c_exp) && c_lol;
      repeat (1100) @(posedge clk_ref);
      ok &= c_lock;
      report("(m1) 9.3: band and trim as expected, cal_done, lock, loss of lock and recalibration", ok);

      // case 2: 10+2/3 (K = 42, f = 2, MOD = 3), Kvco 110 MHz/V: trim saturates at 15 (4 + c = 22.1
      // wanted), not a failure
      vco_kvco = 110.0;
      c_wr(4'h0, 8'd42); c_wr(4'h1, 8'd2); c_wr(4'h2, 8'd0); c_wr(4'h3, 8'd3); c_wr(4'h4, 8'd0);
      c_wr(4'h5, 8'b1000_1111);                // restart, mode 3, en, step 1/4
      run_cal(3500, cyc_done);
      b_exp = exp_band(1066.667); c_exp = exp_trim(10.0 + 2.0 / 3.0);
      ok = (cyc_done > 1800) && check_cal(int'(c_band), int'(c_cptrim), b_exp, c_exp) && !c_fail && !c_lol;
      $display("     10.67: band %0d (expected %0d), cptrim %0d (expected %0d, saturated)", c_band, b_exp, c_cptrim, c_exp);
      // case 3: 8.0 (K = 32, f = 0, MOD = 1), Kvco 365 MHz/V (4 + c = 5.00 wanted: 1, away from the
      // code boundaries at 4.5 and 5.5)
      vco_kvco = 365.0;
      c_wr(4'h0, 8'd32); c_wr(4'h1, 8'd0); c_wr(4'h3, 8'd1); c_wr(4'h4, 8'd0);
      c_wr(4'h5, 8'b1000_1111);
      run_cal(3500, cyc_done);
      b_exp = exp_band(800.0); c_exp = exp_trim(8.0);
      ok &= (cyc_done > 1800) && check_cal(int'(c_band), int'(c_cptrim), b_exp, c_exp) && !c_fail;
      $display("     8.0: band %0d (expected %0d), cptrim %0d (expected %0d)", c_band, b_exp, c_cptrim, c_exp);
      // mode 1 (band search only): cptrim from its register (8)
      c_wr(4'h5, 8'b1000_1011);
      run_cal(3500, cyc_done);
      ok &= (cyc_done > 1800) && (c_band == 4'(b_exp)) && (c_cptrim == 4'd8);
      report("(m2) 10.67 (trim saturated at 15) and 8.0: band and trim; mode 1 keeps the register trim", ok);

      // case 4: bands that cannot reach 9.3 (500 + 10 b MHz): cal_fail, preset held, no release
      vco_f0 = 500.0; vco_step = 10.0; vco_kvco = 284.3;
      c_wr(4'h0, 8'd37); c_wr(4'h1, 8'd200); c_wr(4'h3, 8'hE8); c_wr(4'h4, 8'h03);
      c_wr(4'h5, 8'b1000_1111);
      run_cal(3500, cyc_done);
      ok = (cyc_done == -1) && c_fail && !c_done && (c_band == 4'd15);
      repeat (2000) @(posedge clk_ref);
      ok &= c_fail && !c_done && (c_preset == 3'b010) && (c_ratio == 4'd4);
      $display("     unreachable bands: cal_fail=%0d cal_done=%0d band=%0d preset=%b", c_fail, c_done, c_band, c_preset);
      // manual mode on the same logic: no calibration, register codes
      c_wr(4'h6, 8'h25); c_wr(4'h5, 8'b1000_1001);
      repeat (8) @(posedge clk_ref);
      ok &= !c_fail && !c_done && (c_band == 4'd5) && (c_preset == 3'b000);
      vco_on = 1'b0;
      report("(m3) calibration that cannot succeed: cal_fail, preset held; manual mode after it", ok);
    end
    report("(g2) the calibration checker rejects a wrong band and a wrong trim", neg_ok);

    // ---------------- (n) fbyp: the bypass through calibration, lock, recalibration, FAIL and manual mode
    fb_cal_on = 1'b0;
    begin
      int need_cal = (1 << StBias) | (1 << StBand) | (1 << StGainHi) | (1 << StGainLo) | (1 << StTrim) |
                     (1 << StFinal) | (1 << StAcq) | (1 << StLocked) | (1 << StFail) | (1 << StManHold) |
                     (1 << StManRun);
      int need_man = (1 << StManHold) | (1 << StManRun);
      int n_on = 0, n_off = 0;
      fb_s none[$];
      foreach (fbq_man[i]) if (fbq_man[i].ran) begin
        if (fbq_man[i].fbyp) n_on++; else n_off++;
      end
      ok = check_fbyp(fbq_cal, need_cal, 0) && check_fbyp(fbq_man, need_man, 0) &&
           check_fbyp_final(fbq_cal, 256) && n_on >= 9 && n_off > 0;
      $display("     fbyp samples: %0d of dut_cal, %0d of the manual dut (%0d with fbyp = 1 out of reset, %0d with 0)",
               fbq_cal.size(), fbq_man.size(), n_on, n_off);
      report("(n) fbyp 1 through BIAS..TRIM, recalibration and FAIL, 0 from FINAL to LOCKED; manual: 1 while the preset is on", ok);
      expect_reject("fbyp checker, bypass kept through FINAL (opened at RELEASE)", check_fbyp(fbq_cal, need_cal, 1));
      expect_reject("fbyp checker, bypass open (0) in FAIL", check_fbyp(fbq_cal, need_cal, 2));
      expect_reject("fbyp checker, manual mode without the preset's bypass", check_fbyp(fbq_man, need_man, 3));
      expect_reject("fbyp checker, FINAL's bypass-open cycles taken as 255", check_fbyp_final(fbq_cal, 255));
      expect_reject("fbyp checker, an empty trace", check_fbyp(none, 0, 0));
      report("(n2) the fbyp checker rejects its corrupted expectations", neg_ok);
    end


    // ---------------- (o) K, f and MOD reset words as parameters; the commit's sanitising
    begin
      int pr[$], ps[$], qr[$], qs[$];
      int pr0, qr0, sr0;
      // 10+2/3 (42/2/3) and (33 + 3/4)/4 (33/9/4, f taken as 3), ratio and sel after updates 1..16
      int e_pr[16] = '{10, 11, 10, 11, 11, 10, 11, 10, 11, 11, 10, 11, 11, 11, 10, 11};
      int e_ps[16] = '{4'b0000, 4'b0011, 4'b0000, 4'b0011, 4'b0000, 4'b0000, 4'b0011, 4'b0001,
                       4'b0111, 4'b0011, 4'b0001, 4'b0111, 4'b0011, 4'b0000, 4'b0000, 4'b0011};
      int e_qr[16] = '{8, 8, 8, 9, 9, 7, 9, 8, 9, 8, 9, 8, 9, 8, 9, 8};
      int e_qs[16] = '{4'b0000, 4'b0001, 4'b0011, 4'b0111, 4'b0000, 4'b0000, 4'b0111, 4'b0111,
                       4'b0111, 4'b0011, 4'b0111, 4'b0001, 4'b0011, 4'b0011, 4'b0001, 4'b0001};
      int e_bad[16];
      // {f written, MOD written, f expected, MOD expected}
      int cm[14][4] = '{'{0, 0, 0, 1}, '{5, 0, 0, 1}, '{1000, 1000, 999, 1000}, '{1001, 1000, 999, 1000},
                        '{4095, 1000, 999, 1000}, '{0, 1, 0, 1}, '{1, 1, 0, 1}, '{1, 2, 1, 2}, '{2, 2, 1, 2},
                        '{3, 2, 1, 2}, '{4094, 4095, 4094, 4095}, '{4095, 4095, 4094, 4095},
                        '{511, 256, 255, 256}, '{255, 256, 255, 256}};
      @(posedge clk_ref);
      #0.7 p_rst_n = 1'b0;
      #1 pr0 = int'(p_ratio); qr0 = int'(q_ratio); sr0 = int'(s_ratio);
      @(posedge clk_ref);
      p_rst_n = 1'b1;
      repeat (2) @(negedge clk_ref);                  // the synchronised release
      for (int u = 1; u <= 16; u++) begin
        @(negedge clk_ref); #1;
        pr.push_back(int'(p_ratio)); ps.push_back(int'(p_sel));
        qr.push_back(int'(q_ratio)); qs.push_back(int'(q_sel));
      end
      ok = (pr0 == 10) && (qr0 == 8) && (sr0 == 4) && check_seq(pr, ps, e_pr, e_ps) &&
           check_seq(qr, qs, e_qr, e_qs) && (dut_q.frac == 12'd3) && (dut_q.mod_m1 == 12'd3) &&
           (dut_s.frac == 12'd0) && (dut_s.mod_m1 == 12'd0) && (s_ratio == 4'd4) && s_sat;
      $display("     reset ratio %0d / %0d / %0d (KRst 42 / 33 / 8); 10+2/3: ratio[1..16] = %p", pr0, qr0, sr0, pr);
      for (int i = 0; i < 16; i++) e_bad[i] = e_pr[i];
      e_bad[4] = e_bad[4] - 1;
      expect_reject("reset-word checker, one ratio of 10+2/3 one lower", check_seq(pr, ps, e_bad, e_ps));
      expect_reject("reset-word checker, 10+2/3 expected for (33 + 3/4)/4", check_seq(qr, qs, e_pr, e_ps));
      report("(o) KRst/FracRst/ModRst reset words: reset ratio and the ratio/sel sequence from reset", ok);
      ok = 1'b1;
      for (int i = 0; i < 14; i++) begin
        bit okc;
        commit_fm(cm[i][0], cm[i][1]);
        @(negedge clk_ref); #0.1;
        okc = (int'(dut.frac) == cm[i][2]) && (int'(dut.mod_m1) + 1 == cm[i][3]);
        if (!okc) $display("     commit f=%0d MOD=%0d: f %0d MOD %0d (expected %0d, %0d)", cm[i][0], cm[i][1],
                           dut.frac, int'(dut.mod_m1) + 1, cm[i][2], cm[i][3]);
        ok &= okc;
      end
      commit_fm(200, 1000);
      report("(o2) commit sanitising: MOD = 0 as 1, f >= MOD as MOD - 1 (MOD 0, 1, 2, 256, 1000, 4095)", ok);
      report("(g3) the reset-word checker rejects wrong sequences", neg_ok);
    end

    $display("%0d passed, %0d failed", n_pass, n_fail);
    if (n_fail != 0) $fatal(1, "ustapll logic tests failed");
    $finish;
  endtask

endmodule

`default_nettype wire
