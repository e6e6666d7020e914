// vco_rnm -- real-number model of the oscillator (analog/vco.sp: vco_v2i + vco_ring).
//
// Ports (analog/vco.sp: vdd vss vctrl ib_v2i kvco0 kvco1 band0..3 fbyp ck ckb): vctrl_v the control
// voltage; ib_v2i_rel the bias's V2I reference current over its value in the measurement (bias_rnm: 1
// with en = 1, 0 with en = 0; the ring stops at 0); kvco, band the codes; fbyp the bypass of the V2I's
// bias-noise filter (1 = bypassed, 0 = the filter in); ck, ckb the outputs.
// fbyp does not enter the frequency: the filter (a resistor into the band mirror's gates, with its
// capacitor) carries no DC current, so the mirror's gates sit at the ib_v2i diode's voltage with the
// filter in or bypassed, and the curves below (measured with fbyp = 1, the view of calibration) hold in
// the locked state too. The model leaves out the filter's noise (the model is noiseless) and the short
// step that opening the bypass makes (charge of the switch into the filter's node, settling with the
// filter's time constant while the preset still holds vctrl, ustapll_seq.sv's FINAL); that step is
// measured by the V2I's own bench, not here.
//
// Frequency (the measured curves of the parameter file, monotone cubic in vctrl, rnm_pkg::pchip):
//     f(v) = f_band[band](v) + f_gain[kvco](v) - f_gain[vco_kvco_code](v)
// f_band: band 0..15 at the gain code vco_kvco_code; f_gain: the four gain codes at vco_gain_band. The
// gain code scales the V2I's control current and leaves the band current alone, so its effect is taken
// as the change it makes at the gain band, added to the band's curve. A parameter file with band curves
// but no gain-code curves (no vco_gain_band and no vco_f_hz_k* key: the model bench's, which keeps the
// logic's reset gain code) gives f(v) = f_band[band](v) at kvco = vco_kvco_code; any other gain code
// stops the run ($fatal), as does a gain-code curve point (vco_f_hz_k<K>_<i>, i < vco_nv) without
// vco_gain_band (python/ustapll/paramfile.py refuses any such key). With a parameter file that holds
// no VCO curves (the loop's subset), the plusargs vco_f0_hz, vco_v0_v and vco_kvco_hz_per_v give the
// straight line f(v) = f0 + kvco (v - v0) at the bench's band.
// Start transient (the loop bench's step scenario only; plusargs vco_start_df_hz and vco_start_tau_s,
// default 0): the transistor ring leaves its `.ic` state running fast, and the frequency carries
//     f_start(t) = vco_start_df_hz * exp(-t / vco_start_tau_s)      (t from time 0, the deck's start)
// on top of f(v), with the two figures fitted to the ring's first periods in the loop bench's pre-run
// (ustapll.startpoint.start_transient).
// Start delay (plusarg vco_delay_s = D, 0 <= D < 100 ns, default 0, fatal outside; the model bench's release-phase
// sweep): the ring's phase starts D after time 0 instead of at once (a ring whose bias is still off then starts when
// it comes on), so the ring's edges, and the divider's and the channels' after them, start D later against the
// reference; D over one reference period moves the channels' phase against the reference at the preset's release.
// Phase (cycles): phase += f(vctrl) dt, integrated over steps of at most StepS with the control
// voltage and the codes read at each step (the start transient at the middle of the step); an edge is placed where the phase crosses 0.5 (ck falls)
// or 1 (ck rises) at the present frequency, so edge times carry no step error. A stopped ring (bias
// off) starts at the instant its bias comes on.
// Assertions: vctrl within the measured curves' range (outside it the curve's end value is used); the
// frequency is positive.
`timescale 1ns / 1fs

module vco_rnm #(
    parameter real StepS = 100e-12
) (
    input  real        vctrl_v,
    input  real        ib_v2i_rel,
    input  logic [1:0] kvco,
    input  logic [3:0] band,
    input  logic       fbyp,          // no effect on the frequency (header)
    output logic       ck,
    output logic       ckb
);
  import rnm_pkg::*;

  bit  curves;                 // 1: band (and gain) curves from the file; 0: straight line
  bit  gains;                  // 1: the four gain codes' curves from the file; 0: the gain code stays kvco_code
  real vv[];                   // vctrl axis
  real fb[16][];               // band curves at the reference gain code
  real fk[4][];                // gain-code curves at the gain band
  int  kvco_code, gain_band;
  real f0_hz, v0_v, kvco_hz_per_v;
  real start_df_hz, start_tau_s;   // start transient (0: none)
  real delay_s;                    // the ring's start after time 0 (0: none)

  real phase_cyc;              // phase within the cycle, 0..1 (ck rises at 1)
  real t_phase_s;              // time of phase_cyc
  real f_now_hz;               // frequency in force since t_phase_s
  longint unsigned n_cyc;      // rising edges so far

  function automatic real freq_hz(real v, int b, int k);
    if (!curves) return f0_hz + kvco_hz_per_v * (v - v0_v);
    if (!gains) begin
      if (k != kvco_code)
        $fatal(1, "vco_rnm: gain code %0d asked for, but the parameter file %s holds no gain-code curves (no vco_gain_band): the model runs at vco_kvco_code = %0d only", k, p_file, kvco_code);
      return pchip(v, vv, fb[b]);
    end
    return pchip(v, vv, fb[b]) + pchip(v, vv, fk[k]) - pchip(v, vv, fk[kvco_code]);
  endfunction

  // Local gain df/dv (Hz/V) at v for the codes, by a central difference over the curves.
  function automatic real kvco_at(real v, int b, int k);
    real dv = 1e-3;
    return (freq_hz(v + dv, b, k) - freq_hz(v - dv, b, k)) / (2.0 * dv);
  endfunction

  // The oscillator's phase (cycles since time 0, rising edges counted) at time t_s >= the last step.
  function automatic real phase_at(real t_s);
    return real'(n_cyc) + phase_cyc + f_now_hz * (t_s - t_phase_s);
  endfunction

  // The start transient's frequency at t_s (Hz), and the phase it adds from time 0 to t_s (cycles).
  function automatic real start_freq(real t_s);
    if (start_df_hz == 0.0 || start_tau_s <= 0.0 || t_s < 0.0) return 0.0;
    return start_df_hz * $exp(-t_s / start_tau_s);
  endfunction

  function automatic real start_phase(real t_s);
    if (start_df_hz == 0.0 || start_tau_s <= 0.0 || t_s <= 0.0) return 0.0;
    return start_df_hz * start_tau_s * (1.0 - $exp(-t_s / start_tau_s));
  endfunction

  // Initial phase (the bench's, at time 0): a rising edge of ck falls at t_edge_s, the ring running at
  // f_hz from time 0 with the start transient on top.
  function automatic void set_edge_at(real t_edge_s, real f_hz);
    real p = -(t_edge_s * f_hz + start_phase(t_edge_s));
    phase_cyc = p - $floor(p);
    if (phase_cyc >= 1.0) phase_cyc = 0.0;
  endfunction

  function automatic real present_freq();
    real f;
    real vmin, vmax;
    if (ib_v2i_rel <= 0.0) return 0.0;
    if (curves) begin
      vmin = vv[0]; vmax = vv[vv.size()-1];
      if (bad(vctrl_v >= vmin && vctrl_v <= vmax)) fail("vco",
            $sformatf("vctrl %.4f V outside the measured curves (%.3f..%.3f V)", vctrl_v, vmin, vmax));
    end
    f = freq_hz(vctrl_v, int'(band), int'(kvco)) * ib_v2i_rel + start_freq(`RNM_NOW_S + 0.5 * StepS);
    if (bad(f > 0.0)) fail("vco", $sformatf("frequency %.4g Hz is not positive", f));
    return (f > 0.0) ? f : 0.0;
  endfunction

  initial begin
    int nv;
    curves = has("vco_nv");
    if (curves) begin
      nv = get_int("vco_nv");
      kvco_code = get_int("vco_kvco_code");
      if (kvco_code < 0 || kvco_code > 3) $fatal(1, "vco_rnm: vco_kvco_code = %0d is not a gain code 0..3", kvco_code);
      gains = has("vco_gain_band");
      vv = table_of("vco_vctrl_v_", nv);
      for (int b = 0; b < 16; b++) fb[b] = table_of($sformatf("vco_f_hz_b%0d_", b), nv);
      if (gains) begin
        gain_band = get_int("vco_gain_band");
        for (int k = 0; k < 4; k++) fk[k] = table_of($sformatf("vco_f_hz_k%0d_", k), nv);
      end else begin
        for (int k = 0; k < 4; k++)
          for (int i = 0; i < nv; i++)
            if (has($sformatf("vco_f_hz_k%0d_%0d", k, i)))
              $fatal(1, "vco_rnm: the parameter file %s holds vco_f_hz_k%0d_%0d but no vco_gain_band", p_file, k, i);
      end
    end else begin
      if (!(plus_given("vco_f0_hz") && plus_given("vco_v0_v") && plus_given("vco_kvco_hz_per_v")))
        $fatal(1, "vco_rnm: the parameter file has no VCO curves and the plusargs vco_f0_hz, vco_v0_v, vco_kvco_hz_per_v are not all given");
      f0_hz = plus_real("vco_f0_hz", 0.0);
      v0_v = plus_real("vco_v0_v", 0.0);
      kvco_hz_per_v = plus_real("vco_kvco_hz_per_v", 0.0);
      if (!(f0_hz > 0.0 && kvco_hz_per_v > 0.0)) $fatal(1, "vco_rnm: vco_f0_hz and vco_kvco_hz_per_v must be positive");
    end
    start_df_hz = plus_real("vco_start_df_hz", 0.0);
    start_tau_s = plus_real("vco_start_tau_s", 0.0);
    if (start_df_hz != 0.0 && !(start_tau_s > 0.0 && start_tau_s < 100e-9))
      $fatal(1, "vco_rnm: vco_start_tau_s must lie between 0 and 100 ns with a start transient");
    delay_s = plus_real("vco_delay_s", 0.0);
    if (!(delay_s >= 0.0 && delay_s < 100e-9)) $fatal(1, "vco_rnm: vco_delay_s must lie in 0 .. 100 ns");
    phase_cyc = 0.0;
    t_phase_s = 0.0;
    f_now_hz = 0.0;
    n_cyc = 0;
    ck = 1'b0;
    ckb = 1'b1;
  end

  // phase += f dt; the edge where the phase reaches the next threshold (0.5: ck falls, 1: ck rises),
  // planned from the present frequency; the control voltage and the codes are read again after at
  // most StepS. A stopped ring (bias off) waits for its bias or codes to change.
  initial begin
    real f, target, dt_edge, elapsed;
    #(2e-6);
    if (delay_s > 0.0) #(delay_s * 1e9);
    t_phase_s = `RNM_NOW_S;
    forever begin
      f = present_freq();
      f_now_hz = f;
      t_phase_s = `RNM_NOW_S;
      if (f <= 0.0) begin
        @(band or kvco or ib_v2i_rel);
      end else begin
        target = (phase_cyc < 0.5) ? 0.5 : 1.0;
        dt_edge = (target - phase_cyc) / f;
        if (dt_edge <= StepS) begin
          #(dt_edge * 1e9);
          if (target == 1.0) begin
            phase_cyc = 0.0;
            n_cyc++;
            ck = 1'b1; ckb = 1'b0;
          end else begin
            phase_cyc = 0.5;
            ck = 1'b0; ckb = 1'b1;
          end
        end else begin
          #(StepS * 1e9);
          elapsed = `RNM_NOW_S - t_phase_s;
          phase_cyc += f * elapsed;
          if (phase_cyc > target) phase_cyc = target;
        end
      end
    end
  end

endmodule
