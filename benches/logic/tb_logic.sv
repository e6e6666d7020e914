// tb_logic -- the logic's self-checking bench: ustapll_logic (rtl/, the product's reset values,
// ModeRst = 3: band search and pump trim) inside the real-number model pll_rnm (model/), loops
// closed by the model. One case a run; benches/logic/run.py runs the cases and sums the failures.
//
// Plusargs: params=FILE (the model's parameter file), k, frac, mod (register values of K, f, MOD;
// step 1/4), expect_fail (1: a case where calibration cannot succeed), disturb (1: the disturbance
// below), ext (1 or 2: the bench's own lead, below) with ext_ppm and ext_off_ns, name (a label for
// the printed figures).
//
// Sequence (reference cycles T = 1/f_ref_hz; the reference rises at 5 ns + k T)
//   rst_n falls at 2 ps and rises at 25 ns; every filter node starts at 0 V (a cold start). After
//   the logic's synchronised reset release the bench writes K, f (0x1, 0x2), MOD (0x3, 0x4: the
//   commit) and then ctrl = restart | en | mode 3 | step 1/4, one write a reference cycle.
//   Calibration: cal_done or cal_fail within CalMax = 3000 cycles of the restart.
//   Normal case: lock within LockMax = 1536 cycles of cal_done, then held HoldCycles = 1000
//   cycles; with disturb = 1 the bench then writes N + alpha = 10 + 2/3 (K = 42, f = 2, MOD = 3)
//   with no restart (a speed-bin change while locked: the divider's frequency moves 14 %), and
//   wants loss of lock (lock = 0, lol = 1) and a recalibration (cal_done falls) within 400
//   cycles, cal_done again within CalMax with the band nearest the new target, lock again within
//   LockMax, held 500 cycles.
//   Failing case: cal_fail = 1 and cal_done = 0 within CalMax, band 15 (every band too slow), held
//   for 500 cycles with lock = 0.
//   The bench's own lead (ext = 1 or 2): from cal_done on, the logic's clk_div is the bench's lead
//   (pll_rnm's hook; the loop runs on with the model's lead in its channels): rising ext_off_ns
//   from the reference's rising edges, period T / (1 + ext_ppm 1e-6). ext = 1, a lead that must
//   never read as locked (1000 ppm fast or slow; a static phase outside the criterion: 0.5 ns after
//   t_ref, or 0.5 ns before the reference's falling edge that precedes t_ref): lock = 0 at every
//   reference edge of ACQ, cal_done falling AcqCycles = 2048 to 2051 cycles after it rose (the
//   sequencer's recalibration, ustapll_seq.sv) with lol = 0; then the model's lead again: the
//   recalibration within CalMax, lock within LockMax, held 500 cycles, lol = 0. ext = 2, a lead
//   that must lock (the reference's frequency, a static phase inside the criterion): lock 1024 to
//   1040 cycles after cal_done (the 1024-cycle window and the synchronisers), no recalibration
//   within AcqCycles + 100 cycles, then the model's lead again: lock held HoldCycles.
// Limits, from the lock detector (ustapll_lock.sv: lock after 1024 consecutive good cycles, any bad
//   one drops it within a few cycles) and the sequencer: LockMax = 1536 = 1024 + 512 cycles for the
//   loop's phase to come into the criterion after the release (it is there from the release on in
//   every case of this bench: lock 1029 to 1030 cycles after cal_done, benches/logic/run.py,
//   development run), below AcqCycles = 2048, after which the
//   sequencer recalibrates; CalMax = 3000 for the calibration's 2114..2130 cycles (the lock
//   detector does not enter it); the holds (1000 cycles, 500 after a recalibration and in the
//   failing case) judge lock at every cycle, as the detector drops it within a few cycles of any
//   violation: a hold is not a number of windows.
// Checks (each failed check counts one in `failures`, printed with a `check FAILED:` line)
//   cal_done / cal_fail as the case expects; the band: nearest to (N+alpha)*f_ref at the middle
//   preset tap by the model's own curves (the one chosen may be farther from the target by at most
//   1 % of it: the count's resolution and the preset's hold shift under the pump current); the trim
//   within one code of the sequencer's rule (ustapll_seq.sv, TRIM): TrimBase + c nearest
//   2 * TrimNum * f_ref * (N+alpha) / (1024 * (f_hi - f_lo)), TrimNum 323 and TrimBase 4, the outer taps'
//   frequencies from the model's curve (as Kvco over the logic's 0.291 V); vctrl within
//   0.6..1.2 V at every reference edge while lock = 1 (but for the 128 cycles after the
//   disturbance's first write, which cover the writes and the detector's few cycles to see it:
//   loss_cycles); lock asserted within LockMax and never dropped over the hold; ratio within 4..15 and ratio_sat = 0 at every reference edge from the
//   reset release on; fbyp (the V2I filter's bypass, which the model's frequency does not depend on)
//   0 at every reference edge with lock = 1 and 1 at every one with cal_fail = 1.
// Figures: failures, band, cptrim, cptrim_expected (of the first calibration), cal_cycles (restart
//   to cal_done), lock_cycles (cal_done to lock), cal_vctrl_v (mean vctrl over the first hold),
//   recal_cycles, band_end, band_nearest_end, cptrim_end (after the recalibration, if any),
//   loss_cycles (disturb: first write to lock = 0, lol = 1 and cal_done = 0), acq_cycles (ext:
//   cal_done to its fall), ext_lock_cycles (ext: cal_done to lock on the bench's lead),
//   ext_lock_edges (ext: reference edges with lock = 1 on the bench's lead), model_assertions (the
//   model's own assertion count, printed, not counted here); -1 where a case has none.
`timescale 1ns / 1fs

module tb_logic;
  import rnm_pkg::*;

  localparam int CalMax     = 3000;
  localparam int LockMax    = 1536;
  localparam int HoldCycles = 1000;
  localparam int AcqCycles  = 2048;   // rtl/ustapll_seq.sv: ACQ without lock for this long recalibrates

  logic       ref_clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       reg_we = 1'b0;
  logic [3:0] reg_addr = 4'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       ck, lead, en, fbyp, lock, lol, cal_done, cal_fail;
  logic [3:0] ch, ratio, sel, band, cptrim;
  logic [1:0] kvco;
  logic [2:0] preset;
  real        vctrl_v, v_cp_v;

  pll_rnm u_pll (
      .ref_in(ref_clk), .rst_n, .reg_we, .reg_addr, .reg_wdata, .ck, .lead, .ch, .ratio, .sel, .band,
      .kvco, .cptrim, .preset, .en, .fbyp, .lock, .lol, .cal_done, .cal_fail, .vctrl_v, .v_cp_v
  );

  int    n_fail = 0;
  string name;
  real   t_ref_ns;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      n_fail++;
      $display("check FAILED: %s: %s", name, what);
    end
  endtask

  // ---- reference, reset, initial state
  initial begin
    #(1e-6);
    u_pll.u_lpf.set_all(0.0);
  end
  initial begin
    #(2e-3) rst_n = 1'b0;
    #(25.0 - 2e-3) rst_n = 1'b1;
  end
  initial begin
    #(1e-6);
    t_ref_ns = 1e9 / get("f_ref_hz");
    if (!(t_ref_ns > 1.0)) $fatal(1, "tb_logic: f_ref_hz %g is not a reference frequency", get("f_ref_hz"));
    #(5.0 - 1e-6);
    forever begin
      ref_clk = 1'b1;
      #(0.5 * t_ref_ns);
      ref_clk = 1'b0;
      #(0.5 * t_ref_ns);
    end
  end

  // ---- the bench's own lead for the logic (pll_rnm's hook, +ext=1): rising edges ext_off_ns after
  // the reference's rising edges, each next one T_ref / (1 + ext_ppm 1e-6) after the last, high half
  // a reference period; from ext_go on, while the hook is on
  bit  ext_go = 1'b0;
  real ext_ppm = 0.0, ext_off_ns = 0.0;
  initial begin
    real t_next;
    #(2e-6);
    forever begin
      wait (ext_go);
      t_next = 5.0 + t_ref_ns * $ceil(($realtime + 1.0 - 5.0 - ext_off_ns) / t_ref_ns) + ext_off_ns;
      while (ext_go) begin
        #(t_next - $realtime) u_pll.lead_ext = 1'b1;
        #(0.5 * t_ref_ns) u_pll.lead_ext = 1'b0;
        t_next = t_next + t_ref_ns / (1.0 + 1e-6 * ext_ppm);
      end
    end
  end

  // ---- progress (+progress=1): state every 500 reference cycles
  int n_ref = 0;
  always @(posedge ref_clk) begin
    n_ref++;
    if (plus_int("progress", 0) != 0 && n_ref % 500 == 0)
      $display("progress: cycle %0d t %.3f us vctrl %.4f band %0d cptrim %0d preset %03b ratio %0d lock %0d cal_done %0d cal_fail %0d",
               n_ref, $realtime / 1e3, vctrl_v, band, cptrim, preset, ratio, lock, cal_done, cal_fail);
  end

  // ---- every reference edge: ratio range, saturation flag, vctrl window at lock
  int n_ratio_bad = 0, n_sat = 0, n_window = 0, n_fbyp = 0;
  realtime t_disturb = -1.0;
  real v_min_lock = 9.0, v_max_lock = -9.0;
  always @(posedge ref_clk) begin
    if (u_pll.u_logic.run_ref) begin
      if (ratio < 4'd4 || ratio > 4'd15) n_ratio_bad++;
      if (u_pll.u_logic.ratio_sat) n_sat++;
      if ((lock && fbyp !== 1'b0) || (cal_fail && fbyp !== 1'b1)) n_fbyp++;
    end
    // the window holds at lock; the 128 cycles after the bench's disturbance are left out: lock is
    // still 1 there until the writes are done and the detector has seen the new frequency
    if (lock && !(t_disturb >= 0.0 && $realtime < t_disturb + 128.0 * t_ref_ns)) begin
      if (!(vctrl_v >= 0.6 && vctrl_v <= 1.2)) n_window++;
      if (vctrl_v < v_min_lock) v_min_lock = vctrl_v;
      if (vctrl_v > v_max_lock) v_max_lock = vctrl_v;
    end
  end

  task automatic write_reg(input logic [3:0] a, input logic [7:0] d);
    @(posedge ref_clk);
    #0.2;
    reg_we = 1'b1; reg_addr = a; reg_wdata = d;
    @(negedge ref_clk);
    #0.2;
    reg_we = 1'b0;
  endtask

  // Waits up to n reference cycles for cond(); returns the cycles waited, -1 at the limit.
  // (cond chosen by code: 0 cal_done or cal_fail, 1 lock, 2 loss of lock and recalibration)
  function automatic bit cond(input int which);
    case (which)
      0: return cal_done || cal_fail;
      1: return lock;
      2: return !lock && lol && !cal_done;
      default: return 1'b0;
    endcase
  endfunction
  task automatic wait_for(input int which, input int n, output int waited);
    waited = -1;
    for (int i = 1; i <= n; i++) begin
      @(posedge ref_clk);
      if (cond(which)) begin waited = i; return; end
    end
  endtask

  // Hold: lock must stay 1 and lol 0 for n cycles; returns the mean vctrl.
  task automatic hold(input int n, output bit held, output real v_mean);
    real s = 0.0;
    held = 1'b1;
    for (int i = 0; i < n; i++) begin
      @(posedge ref_clk);
      if (!lock) held = 1'b0;
      s += vctrl_v;
    end
    v_mean = s / n;
  endtask

  // Expected band and trim from the model's own curves.
  real target_hz, nalpha;
  int  b_best;
  real err_best;
  function automatic real band_err(input int b);
    real e = u_pll.u_vco.freq_hz(get("preset_v_c2"), b, int'(kvco)) - target_hz;
    return (e < 0) ? -e : e;
  endfunction
  // the sequencer's rule (rtl/ustapll_seq.sv, TRIM): c nearest x - TrimBase, x = 2 TrimNum f_ref (N+alpha) /
  // (1024 (f_hi - f_lo)); TrimNum and TrimBase as in rtl/ustapll_seq.sv
  localparam real TrimNumT = 323.0, TrimBaseT = 4.0;
  function automatic int exp_trim(input int b);
    real kv = (u_pll.u_vco.freq_hz(get("preset_v_c4"), b, int'(kvco)) -
               u_pll.u_vco.freq_hz(get("preset_v_c1"), b, int'(kvco))) / 0.291;
    real x;
    int  c;
    if (kv <= 0.0) return -100;
    x = 2.0 * TrimNumT * 100.0e6 * nalpha / (1024.0 * kv * 0.291) - TrimBaseT;
    c = (x < 0.0) ? 0 : $rtoi(x + 0.5);
    return (c > 15) ? 15 : c;
  endfunction

  initial begin
    int  k, fr, md, expect_fail, disturb, ext, w, cal_cycles, lock_cycles, recal_cycles, c_exp;
    int  acq_cycles, ext_lock_cycles, ext_high, loss_cycles, n_disturb;
    real ext_off_arg, ext_ppm_arg;
    bit  held;
    real v_mean, v_first;
    int  band_first, cptrim_first, cexp_first;
    if (!$value$plusargs("name=%s", name)) name = "case";
    k = plus_int("k", -1);
    fr = plus_int("frac", -1);
    md = plus_int("mod", -1);
    expect_fail = plus_int("expect_fail", 0);
    disturb = plus_int("disturb", 0);
    ext = plus_int("ext", 0);
    ext_ppm_arg = plus_real("ext_ppm", 0.0);
    ext_off_arg = plus_real("ext_off_ns", 0.0);
    if (ext != 0 && !(ext_off_arg > -10.0 && ext_off_arg < 10.0 && ext_ppm_arg > -1e5 && ext_ppm_arg < 1e5))
      $fatal(1, "tb_logic: +ext=1 needs +ext_off_ns= within +-10 ns and +ext_ppm= within +-1e5");
    if (k < 16 || k > 255 || fr < 0 || md < 1 || md > 4095 || fr >= md)
      $fatal(1, "tb_logic: needs +k= (16..255), +frac= and +mod= (0 <= frac < mod <= 4095)");
    nalpha = (real'(k) + real'(fr) / real'(md)) / 4.0;
    cal_cycles = -1; lock_cycles = -1; recal_cycles = -1; c_exp = -1; v_mean = 0.0; v_first = 0.0;
    acq_cycles = -1; ext_lock_cycles = -1; ext_high = -1; loss_cycles = -1;
    band_first = -1; cptrim_first = -1; cexp_first = -1;
    // after the synchronised release (rst_n at 25 ns; held edges at 30 and 40 ns)
    @(posedge rst_n);
    repeat (3) @(negedge ref_clk);
    write_reg(4'h0, k[7:0]);
    write_reg(4'h1, fr[7:0]);
    write_reg(4'h2, {4'h0, fr[11:8]});
    write_reg(4'h3, md[7:0]);
    write_reg(4'h4, {4'h0, md[11:8]});
    write_reg(4'h5, 8'b1000_1111);             // restart, en = 1, mode 3, step 1/4
    target_hz = nalpha * get("f_ref_hz");
    b_best = 0; err_best = 1e30;
    for (int b = 0; b < 16; b++) if (band_err(b) < err_best) begin err_best = band_err(b); b_best = b; end

    wait_for(0, CalMax, cal_cycles);
    if (expect_fail != 0) begin
      check(cal_cycles > 0 && cal_fail && !cal_done, "cal_fail within the calibration time, cal_done = 0");
      check(band == 4'd15, $sformatf("band %0d, expected 15 (every band too slow)", band));
      band_first = int'(band); cptrim_first = int'(cptrim);
      repeat (500) @(posedge ref_clk);
      check(cal_fail && !cal_done && !lock, "cal_fail held, no lock");
    end else begin
      check(cal_cycles > 0 && cal_done && !cal_fail, "cal_done within the calibration time, cal_fail = 0");
      check(band_err(int'(band)) <= err_best + 0.01 * target_hz,
            $sformatf("band %0d (%.1f MHz off the target), nearest band %0d (%.1f MHz off)", band,
                      band_err(int'(band)) / 1e6, b_best, err_best / 1e6));
      c_exp = exp_trim(int'(band));
      band_first = int'(band); cptrim_first = int'(cptrim); cexp_first = c_exp;
      check(int'(cptrim) - c_exp <= 1 && c_exp - int'(cptrim) <= 1,
            $sformatf("cptrim %0d, rule gives %0d", cptrim, c_exp));
      if (ext != 0) begin
        // the logic's clk_div from the bench's lead from the release on (the loop runs on); a lead
        // that may lock (ext = 2: the reference's frequency, inside the phase criterion) must lock
        // after the 1024-cycle window and hold; any other must never read as locked through ACQ,
        // and the sequencer must recalibrate after AcqCycles
        ext_ppm = ext_ppm_arg;
        ext_off_ns = ext_off_arg;
        u_pll.lead_ext_on = 1'b1;
        ext_go = 1'b1;
        ext_high = 0; ext_lock_cycles = -1; acq_cycles = -1;
        for (int i = 1; i <= AcqCycles + 100; i++) begin
          @(posedge ref_clk);
          if (lock) begin ext_high++; if (ext_lock_cycles < 0) ext_lock_cycles = i; end
          if (!cal_done && acq_cycles < 0) begin acq_cycles = i; break; end
        end
        if (ext == 2) begin
          lock_cycles = ext_lock_cycles;
          check(ext_lock_cycles >= 1024 && ext_lock_cycles <= 1040 && acq_cycles < 0 && lock && !lol,
                $sformatf("bench's lead at %.1f ppm, %.2f ns: lock %0d cycles after cal_done (1024..1040), held, no recalibration",
                          ext_ppm, ext_off_ns, ext_lock_cycles));
        end else begin
          check(ext_high == 0, $sformatf("bench's lead at %.1f ppm, %.2f ns: lock read 1 at %0d reference edges",
                                         ext_ppm, ext_off_ns, ext_high));
          check(acq_cycles >= AcqCycles && acq_cycles <= AcqCycles + 3 && !lol,
                $sformatf("recalibration %0d cycles after cal_done (AcqCycles %0d), lol %0d", acq_cycles, AcqCycles, lol));
        end
        ext_go = 1'b0;
        u_pll.lead_ext_on = 1'b0;
        if (ext == 2) begin
          // back to the model's lead: the phase is the loop's own, inside the criterion, so lock holds
          hold(HoldCycles, held, v_mean);
          check(held && !lol, "lock held on the model's lead after the bench's");
          v_first = v_mean;
        end else begin
          // the return to lock: the recalibration on the model's lead, then lock and a hold
          wait_for(0, CalMax, recal_cycles);
          check(recal_cycles > 0 && cal_done && !cal_fail, "recalibration done after the bench's lead");
          wait_for(1, LockMax, lock_cycles);
          check(lock_cycles > 0, "lock within the lock time after the recalibration");
          hold(500, held, v_mean);
          check(held && !lol && cal_done, "lock held after the recalibration (lol = 0: the bench's lead never locked)");
          v_first = v_mean;
        end
      end else begin
        wait_for(1, LockMax, lock_cycles);
        check(lock_cycles > 0, "lock within the lock time after cal_done");
        hold(HoldCycles, held, v_mean);
        check(held && !lol && cal_done, "lock held (no drop, lol = 0)");
        v_first = v_mean;
        if (disturb != 0) begin
          // the disturbance: a new N + alpha (10 + 2/3: K = 42, f = 2, MOD = 3) written while locked,
          // with no restart; the divider's frequency moves 14 % at once
          t_disturb = $realtime;
          n_disturb = n_ref;
          write_reg(4'h0, 8'd42);
          write_reg(4'h1, 8'd2);
          write_reg(4'h2, 8'd0);
          write_reg(4'h3, 8'd3);
          write_reg(4'h4, 8'd0);
          nalpha = 42.0 / 4.0 + 2.0 / 12.0;
          target_hz = nalpha * get("f_ref_hz");
          b_best = 0; err_best = 1e30;
          for (int b = 0; b < 16; b++) if (band_err(b) < err_best) begin err_best = band_err(b); b_best = b; end
          wait_for(2, 400, w);
          loss_cycles = (w > 0) ? n_ref - n_disturb : -1;
          check(w > 0, "loss of lock (lock = 0, lol = 1) and recalibration after the disturbance");
          wait_for(0, CalMax, recal_cycles);
          check(recal_cycles > 0 && cal_done && !cal_fail, "recalibration done");
          check(band_err(int'(band)) <= err_best + 0.01 * target_hz,
                $sformatf("band %0d after recalibration (%.1f MHz off the new target), nearest %0d (%.1f MHz off)",
                          band, band_err(int'(band)) / 1e6, b_best, err_best / 1e6));
          wait_for(1, LockMax, w);
          check(w > 0, "lock again after the recalibration");
          hold(500, held, v_mean);
          check(held && lol, "lock held after the recalibration (lol stays set)");
        end
      end
    end
    check(n_ratio_bad == 0, $sformatf("ratio outside 4..15 at %0d reference edges", n_ratio_bad));
    check(n_sat == 0, $sformatf("ratio_sat set at %0d reference edges", n_sat));
    check(n_fbyp == 0, $sformatf("fbyp not 0 at lock or not 1 at cal_fail at %0d reference edges", n_fbyp));
    check(n_window == 0, $sformatf("vctrl outside 0.6..1.2 V at %0d edges with lock = 1 (%.4f..%.4f V)",
                                   n_window, v_min_lock, v_max_lock));
    $display("case = %s", name);
    $display("n_alpha = %.6f", nalpha);
    $display("band = %0d", band_first);
    $display("cptrim = %0d", cptrim_first);
    $display("cptrim_expected = %0d", cexp_first);
    $display("band_end = %0d", band);
    $display("band_nearest_end = %0d", b_best);
    $display("cptrim_end = %0d", cptrim);
    $display("cal_done = %0d", cal_done);
    $display("cal_fail = %0d", cal_fail);
    $display("cal_cycles = %0d", cal_cycles);
    $display("lock_cycles = %0d", lock_cycles);
    $display("recal_cycles = %0d", recal_cycles);
    $display("loss_cycles = %0d", loss_cycles);
    $display("acq_cycles = %0d", acq_cycles);
    $display("ext_lock_cycles = %0d", ext_lock_cycles);
    $display("ext_lock_edges = %0d", ext_high);
    $display("cal_vctrl_v = %.4f", v_first);
    $display("model_assertions = %0d", fail_count);
    $display("failures = %0d", n_fail);
    $finish;
  end

endmodule
