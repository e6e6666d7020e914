// pfd_rnm -- real-number model of analog/pfd.sp, one tri-state PFD slice.
//
// Ports (analog/pfd.sp: vdd vss ref fb up upb dn dnb; `ref` is a SystemVerilog keyword, hence ref_in);
// v_cp_v the pump node's voltage (pll_rnm's v_cp_v, read as cp_slice_rnm reads it: at the instant it acts).
// Function: a rising edge of ref_in sets up, a rising edge of fb sets dn (an edge while the output is
// already high does nothing); once both are high they are reset together after the measured reset
// delay td (pfd_reset_delay_s). An ideal slice with the pump's measured currents would put
//     Q_ideal(off, v) = I_up(v) (td + max(off, 0)) - I_dn(v) (td + max(-off, 0))
// on cp per cycle, off = fb edge - ref edge, v the pump node's voltage. The parameter file holds the
// charge that one PFD + pump slice really put on cp against off at each of the pump voltages
// pfd_cp_v_j (cptrim 8; benches/model/pfd_tran.sp, with the loop's edges and loads), so the slice
// stretches the winning pulse by
//     t_corr_j(off) = (Q_meas_j(off) - Q_ideal(off, v_j)) / I_up(v_j)   (t_corr > 0: UP longer)
//                   or the DN pulse by -(...) / I_dn(v_j)                (t_corr < 0),
// with I_up(v), I_dn(v) the slice currents at cptrim 8, linear in v between the pump's measured
// voltages. At the reset the stretch is t_corr_j(off) interpolated linearly in v between the tables'
// voltages (held at the end tables' values outside them): at cptrim 8 and cp = v_j, charge against
// offset comes out as measured, static offset and gain included. Outside the measured offsets each
// t_corr_j keeps its end value.
// The former behaviour (a parameter file without pfd_ncp, which holds one table, taken with cp at
// 0.9 V from the earlier PFD deck: pulse sources through 100 ohm and kit inverters): that table's
// t_corr, with the currents at the pump's middle voltage, at every cp; a note says so at time 0.
// Assertions: up and dn are never both high for longer than the reset delay plus the stretch and
// 100 ps (both stuck); the reset delay is positive and below half a reference period; at most MaxCp
// tables.
`timescale 1ns / 1fs

module pfd_rnm (
    input  logic ref_in,
    input  logic fb,
    input  real  v_cp_v,
    output logic up,
    output logic upb,
    output logic dn,
    output logic dnb
);
  import rnm_pkg::*;

  localparam int MaxCp = 8;

  real td_s;
  int  ncp;
  real cp_v[];                        // the tables' pump voltages (one table: its voltage only)
  real off_s[MaxCp][], corr_s[MaxCp][];  // t_corr_j(off), > 0 stretches UP
  real t_up_s, t_dn_s;
  bit  resetting;

  function automatic real stretch(real off, real v);
    real c[];
    c = new[ncp];
    for (int j = 0; j < ncp; j++) c[j] = interp(off, off_s[j], corr_s[j]);
    return interp(v, cp_v, c);
  endfunction

  initial begin
    int n, npv, jm;
    real i_up, i_dn, q_ideal, dq;
    real q_tab[], vout[], iup8[], idn8[];
    string stem;
    td_s = get("pfd_reset_delay_s");
    if (!(td_s > 0.0 && td_s < 0.5 / get("f_ref_hz"))) $fatal(1, "pfd_rnm: reset delay %g s out of range", td_s);
    n = get_int("pfd_noff");
    npv = get_int("pump_nv");
    jm = npv / 2;                                 // the middle output voltage (0.9 V of 0.6 / 0.9 / 1.2)
    vout = table_of("pump_vout_v_", npv);
    iup8 = table_of("pump_i_up_a_c8_", npv);
    idn8 = table_of("pump_i_dn_a_c8_", npv);
    if (has("pfd_ncp")) begin
      ncp = get_int("pfd_ncp");
      if (ncp < 2 || ncp > MaxCp) $fatal(1, "pfd_rnm: pfd_ncp = %0d, 2..%0d tables expected", ncp, MaxCp);
      cp_v = table_of("pfd_cp_v_", ncp);
    end else begin
      ncp = 1;
      cp_v = new[1];
      cp_v[0] = vout[jm];
      $display("note: pfd_rnm: the parameter file holds one PFD table (no pfd_ncp): the stretch does not follow cp");
    end
    for (int j = 0; j < ncp; j++) begin
      stem = (ncp == 1 || j == ncp / 2) ? "" : $sformatf("v%0d_", j);
      off_s[j] = table_of({"pfd_offset_s_", stem}, n);
      q_tab = table_of({"pfd_charge_c_", stem}, n);
      i_up = interp(cp_v[j], vout, iup8);
      i_dn = interp(cp_v[j], vout, idn8);
      corr_s[j] = new[n];
      for (int i = 0; i < n; i++) begin
        q_ideal = i_up * (td_s + ((off_s[j][i] > 0.0) ? off_s[j][i] : 0.0))
                - i_dn * (td_s + ((off_s[j][i] < 0.0) ? -off_s[j][i] : 0.0));
        dq = q_tab[i] - q_ideal;
        corr_s[j][i] = (dq >= 0.0) ? dq / i_up : dq / i_dn;
        if (corr_s[j][i] < -td_s || corr_s[j][i] > td_s)
          $display("note: pfd_rnm: stretch %.1f ps at offset %.1f ps, cp %.2f V, exceeds the reset delay",
                   corr_s[j][i] * 1e12, off_s[j][i] * 1e12, cp_v[j]);
      end
    end
    up = 1'b0; dn = 1'b0; upb = 1'b1; dnb = 1'b1;
    resetting = 1'b0;
  end

  always @(posedge ref_in) if (!up) begin
    up = 1'b1; upb = 1'b0;
    t_up_s = `RNM_NOW_S;
  end

  always @(posedge fb) if (!dn) begin
    dn = 1'b1; dnb = 1'b0;
    t_dn_s = `RNM_NOW_S;
  end

  // Reset: both high -> both low after td, the winner stretched by t_corr at the present cp.
  always @(posedge up or posedge dn) if (up && dn && !resetting) begin
    real c, d_up, d_dn;
    resetting = 1'b1;
    c = stretch(t_dn_s - t_up_s, v_cp_v);
    d_up = td_s + ((c > 0.0) ? c : 0.0);
    d_dn = td_s + ((c < 0.0) ? -c : 0.0);
    if (d_up < 0.0) d_up = 0.0;
    if (d_dn < 0.0) d_dn = 0.0;
    fork
      begin #(d_up * 1e9); up = 1'b0; upb = 1'b1; end
      begin #(d_dn * 1e9); dn = 1'b0; dnb = 1'b1; end
      begin
        #((((d_up > d_dn) ? d_up : d_dn) + 100e-12) * 1e9);
        if (bad(!(up && dn))) fail("pfd", "up and dn both stuck high");
      end
    join
    resetting = 1'b0;
  end

endmodule
