// pfd_rnm -- real-number model of analog/pfd.sp, one tri-state PFD slice.
//
// Ports (analog/pfd.sp: vdd vss ref fb up upb dn dnb; `ref` is a SystemVerilog keyword, hence ref_in).
// Function: a rising edge of ref_in sets up, a rising edge of fb sets dn (an edge while the output is
// already high does nothing); once both are high they are reset together after the measured reset
// delay td (pfd_reset_delay_s). An ideal slice with the pump's measured currents would put
//     Q_ideal(off) = I_up (td + max(off, 0)) - I_dn (td + max(-off, 0))
// on cp per cycle, off = fb edge - ref edge. The parameter file holds the charge that one PFD + pump
// slice really put on cp against off (pfd_offset_s_i, pfd_charge_c_i, cp at 0.9 V, cptrim 8), so the
// slice stretches the winning pulse by
//     t_corr(off) = (Q_meas(off) - Q_ideal(off)) / I_up   (t_corr > 0: UP longer)
//                 or the DN pulse by -(...) / I_dn        (t_corr < 0),
// with I_up, I_dn the slice currents at cptrim 8 and the pump's middle output voltage: charge against
// offset comes out as measured, static offset and gain included. Outside the measured offsets t_corr
// keeps its end value.
// Assertions: up and dn are never both high for longer than the reset delay plus the stretch and
// 100 ps (both stuck); the reset delay is positive and below half a reference period.
`timescale 1ns / 1fs

module pfd_rnm (
    input  logic ref_in,
    input  logic fb,
    output logic up,
    output logic upb,
    output logic dn,
    output logic dnb
);
  import rnm_pkg::*;

  real td_s;
  real off_s[], corr_s[];       // t_corr(off), > 0 stretches UP
  real t_up_s, t_dn_s;
  bit  resetting;

  function automatic real stretch(real off);
    return interp(off, off_s, corr_s);
  endfunction

  initial begin
    int n, npv, jm;
    real i_up, i_dn, q_meas, q_ideal, dq;
    real q_tab[];
    td_s = get("pfd_reset_delay_s");
    if (!(td_s > 0.0 && td_s < 0.5 / get("f_ref_hz"))) $fatal(1, "pfd_rnm: reset delay %g s out of range", td_s);
    n = get_int("pfd_noff");
    off_s = table_of("pfd_offset_s_", n);
    q_tab = table_of("pfd_charge_c_", n);
    npv = get_int("pump_nv");
    jm = npv / 2;                                 // the middle output voltage (0.9 V of 0.6 / 0.9 / 1.2)
    i_up = get($sformatf("pump_i_up_a_c8_%0d", jm));
    i_dn = get($sformatf("pump_i_dn_a_c8_%0d", jm));
    corr_s = new[n];
    for (int i = 0; i < n; i++) begin
      q_meas = q_tab[i];
      q_ideal = i_up * (td_s + ((off_s[i] > 0.0) ? off_s[i] : 0.0))
              - i_dn * (td_s + ((off_s[i] < 0.0) ? -off_s[i] : 0.0));
      dq = q_meas - q_ideal;
      corr_s[i] = (dq >= 0.0) ? dq / i_up : dq / i_dn;
      if (corr_s[i] < -td_s || corr_s[i] > td_s)
        $display("note: pfd_rnm: stretch %.1f ps at offset %.1f ps exceeds the reset delay", corr_s[i] * 1e12,
                 off_s[i] * 1e12);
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

  // Reset: both high -> both low after td, the winner stretched by t_corr.
  always @(posedge up or posedge dn) if (up && dn && !resetting) begin
    real c, d_up, d_dn;
    resetting = 1'b1;
    c = stretch(t_dn_s - t_up_s);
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
