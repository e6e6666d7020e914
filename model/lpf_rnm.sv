// lpf_rnm -- real-number model of analog/lpf.sp, the third-order passive loop filter.
//
// Ports (analog/lpf.sp: vss cp vctrl): the pump node cp is driven by the current i_cp_a (the four pump
// slices, > 0 into cp) and by the preset switches as a Thevenin pair (g_hold_s to v_hold_v; g = 0
// released); v_cp_v and v_vctrl_v are the node voltages.
//
// State equations (C1 in series with R1 from cp to vss, C2 from cp to vss, R3 from cp to vctrl, C3 from
// vctrl to vss with vctrl's load; states x = [v1, vcp, vc]):
//     C1 dv1/dt  = (vcp - v1)/R1
//     C2 dvcp/dt = i_cp + g_hold (v_hold - vcp) - (vcp - v1)/R1 - (vcp - vc)/R3
//     C3 dvc/dt  = (vcp - vc)/R3
// i.e. C x' = -G x + b. With y = C^(1/2) x the system matrix S = -C^(-1/2) G C^(-1/2) is symmetric, so
// S = Q diag(lambda) Q^T (Jacobi rotations, at time 0 and whenever g_hold changes) and each eigen
// coordinate z = Q^T y obeys z' = lambda z + w, w = Q^T C^(-1/2) b. Between two events the inputs are
// constant and the solution is exact:
//     z(t + dt) = z e^(lambda dt) + w (e^(lambda dt) - 1)/lambda        (w dt for lambda = 0)
// The filter is advanced at every change of its inputs (a pump edge, a preset change) and, to give
// the oscillator a fresh control voltage, every RefreshS between them; no step size enters the
// solution.
// Assertions: vcp and vctrl stay between the rails (0..vdd_v), as a passive network's nodes must.
`timescale 1ns / 1fs

module lpf_rnm #(
    parameter real RefreshS = 50e-12     // output refresh between events (the solution is exact)
) (
    input  real i_cp_a,
    input  real g_hold_s,
    input  real v_hold_v,
    output real v_cp_v,
    output real v_vctrl_v
);
  import rnm_pkg::*;

  real r1_ohm, c1_f, c2_f, r3_ohm, c3_f, vdd_v;
  real cap[3], sq[3];          // capacitances and their square roots
  real q[3][3];                // eigenvectors of S, columns
  real lam[3];                 // eigenvalues of S (1/s, <= 0)
  real z[3];                   // state in eigen coordinates
  real i_in, g_in, v_in;       // inputs in force since t_last_s
  real t_last_s;
  bit  ready = 1'b0;

  // S = -C^(-1/2) G C^(-1/2) for a hold conductance g, and its eigen decomposition.
  function automatic void decompose(real g);
    real a[3][3], gm[3][3];
    real theta, t, c, s, akp, akq, apk, aqk, vkp, vkq, off;
    int p, r;
    gm[0][0] = 1.0/r1_ohm;  gm[0][1] = -1.0/r1_ohm;                  gm[0][2] = 0.0;
    gm[1][0] = -1.0/r1_ohm; gm[1][1] = 1.0/r1_ohm + 1.0/r3_ohm + g;  gm[1][2] = -1.0/r3_ohm;
    gm[2][0] = 0.0;         gm[2][1] = -1.0/r3_ohm;                  gm[2][2] = 1.0/r3_ohm;
    for (int i = 0; i < 3; i++)
      for (int j = 0; j < 3; j++) begin
        a[i][j] = -gm[i][j] / (sq[i] * sq[j]);
        q[i][j] = (i == j) ? 1.0 : 0.0;
      end
    for (int sweep = 0; sweep < 60; sweep++) begin
      off = a[0][1]*a[0][1] + a[0][2]*a[0][2] + a[1][2]*a[1][2];
      if (off <= 1e-28 * (a[0][0]*a[0][0] + a[1][1]*a[1][1] + a[2][2]*a[2][2])) break;
      for (int pr = 0; pr < 3; pr++) begin
        p = (pr == 2) ? 1 : 0;
        r = (pr == 0) ? 1 : 2;
        if (a[p][r] != 0.0) begin
          theta = (a[r][r] - a[p][p]) / (2.0 * a[p][r]);
          t = ((theta >= 0.0) ? 1.0 : -1.0) / (fabs(theta) + $sqrt(theta*theta + 1.0));
          c = 1.0 / $sqrt(t*t + 1.0);
          s = t * c;
          for (int k = 0; k < 3; k++) begin
            akp = a[k][p]; akq = a[k][r];
            a[k][p] = c*akp - s*akq;
            a[k][r] = s*akp + c*akq;
          end
          for (int k = 0; k < 3; k++) begin
            apk = a[p][k]; aqk = a[r][k];
            a[p][k] = c*apk - s*aqk;
            a[r][k] = s*apk + c*aqk;
          end
          for (int k = 0; k < 3; k++) begin
            vkp = q[k][p]; vkq = q[k][r];
            q[k][p] = c*vkp - s*vkq;
            q[k][r] = s*vkp + c*vkq;
          end
        end
      end
    end
    for (int i = 0; i < 3; i++) lam[i] = (a[i][i] > 0.0) ? 0.0 : a[i][i];   // passive: no growing mode
  endfunction

  function automatic real node(int i);   // x_i = (Q z)_i / sqrt(C_i)
    real y = 0.0;
    for (int k = 0; k < 3; k++) y += q[i][k] * z[k];
    return y / sq[i];
  endfunction

  function automatic void set_nodes(real v1, real vcp, real vc);
    real x[3];
    x[0] = v1; x[1] = vcp; x[2] = vc;
    for (int k = 0; k < 3; k++) begin
      z[k] = 0.0;
      for (int i = 0; i < 3; i++) z[k] += q[i][k] * sq[i] * x[i];
    end
  endfunction

  // Exact advance over dt with the inputs in force.
  function automatic void advance(real dt);
    real u1, w, e;
    if (dt <= 0.0) return;
    u1 = (i_in + g_in * v_in) / sq[1];          // C^(-1/2) b, only the cp entry is non-zero
    for (int k = 0; k < 3; k++) begin
      w = q[1][k] * u1;
      e = $exp(lam[k] * dt);
      if (fabs(lam[k] * dt) < 1e-9) z[k] = z[k] * e + w * dt * (1.0 + 0.5 * lam[k] * dt);
      else                           z[k] = z[k] * e + w * (e - 1.0) / lam[k];
    end
  endfunction

  function automatic void publish();
    v_cp_v    = node(1);
    v_vctrl_v = node(2);
    if (bad(v_cp_v >= 0.0 && v_cp_v <= vdd_v)) fail("lpf", $sformatf("cp at %.4f V, outside the rails", v_cp_v));
    if (bad(v_vctrl_v >= 0.0 && v_vctrl_v <= vdd_v)) fail("lpf",
          $sformatf("vctrl at %.4f V, outside the rails", v_vctrl_v));
  endfunction

  // Bring the state to the present time, then take the new inputs.
  function automatic void update();
    real t = `RNM_NOW_S;
    real v1, vcp, vc;
    if (!ready) return;
    advance(t - t_last_s);
    t_last_s = t;
    if (g_hold_s != g_in) begin
      v1 = node(0); vcp = node(1); vc = node(2);
      decompose(g_hold_s);
      set_nodes(v1, vcp, vc);
    end
    i_in = i_cp_a; g_in = g_hold_s; v_in = v_hold_v;
    publish();
  endfunction

  // Initial condition (the bench's, at time 0): every node at v.
  function automatic void set_all(real v);
    set_nodes(v, v, v);
    publish();
  endfunction

  initial begin
    r1_ohm = get("lpf_r1_ohm");
    c1_f   = get("lpf_c1_f");
    c2_f   = get("lpf_c2_f");
    r3_ohm = get("lpf_r3_ohm");
    c3_f   = get("lpf_c3_f");
    vdd_v  = get("vdd_v");
    if (!(r1_ohm > 0 && c1_f > 0 && c2_f > 0 && r3_ohm > 0 && c3_f > 0))
      $fatal(1, "lpf_rnm: a filter element is not positive");
    cap[0] = c1_f; cap[1] = c2_f; cap[2] = c3_f;
    for (int i = 0; i < 3; i++) sq[i] = $sqrt(cap[i]);
    i_in = 0.0; g_in = 0.0; v_in = 0.0;
    t_last_s = 0.0;
    decompose(0.0);
    set_nodes(0.0, 0.0, 0.0);
    v_cp_v = 0.0;
    v_vctrl_v = 0.0;
    ready = 1'b1;
  end

  always @(i_cp_a or g_hold_s or v_hold_v) update();

  initial begin
    #(2e-6);                       // after the bench's initial conditions (set at 1 fs)
    forever begin
      #(RefreshS * 1e9);
      update();
    end
  end

endmodule
