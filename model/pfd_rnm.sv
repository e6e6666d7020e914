// pfd_rnm -- real-number model of analog/pfd.sp, one tri-state PFD slice of the vector PFD, whose four slices
// share one reset (model/pfd_reset_rnm.sv).
//
// Ports (analog/pfd.sp: vdd vss ref fb up upb dn dnb rdyn rn rst; `ref` is a SystemVerilog keyword, hence
// ref_in): rdyn (output) low while both halves are high (the NAND of the slice's two states), and during the
// shared reset until both are low again (the stretched half's fall, below); rn (input, the
// active-low shared reset) and rst (input, its complement); v_cp_v the pump node's voltage (pll_rnm's v_cp_v,
// read as cp_slice_rnm reads it: at the instant it acts).
// Function: a rising edge of ref_in sets up, a rising edge of fb sets dn; an edge while its half is already
// high, or while the reset is on (rn low or rst high), is lost. rdyn falls once both are high. The shared
// reset (pfd_reset_rnm) comes once all four slices' rdyn are low, the measured reset delay td
// (pfd_reset_delay_s, the time from the last edge to the outputs falling) after the last of the five edges
// (the reference and the four channels); the whole delay sits in pfd_reset_rnm, and the slice clears its
// outputs at the reset's start (plus the stretch below). So every slice's up and dn stay high until the
// shared reset, and slice i puts
//     Q_i = I_up,i (t_rst - t_ref) - I_dn,i (t_rst - t_ch,i),   t_rst = (last of the five edges) + td,
// on cp per cycle (plus its stretch's charge): its overlap depends on the other channels' edges.
// Stretch (the measured charge table): an ideal slice with its own reset and the pump's measured currents
// would put
//     Q_ideal(off, v) = I_up(v) (td + max(off, 0)) - I_dn(v) (td + max(-off, 0))
// on cp per cycle, off = fb edge - ref edge, v the pump node's voltage. The parameter file holds the
// charge that one PFD + pump slice really put on cp against off at each of the pump voltages pfd_cp_v_j
// (cptrim 8; benches/model/pfd_tran.sp, with the loop's edges and loads), and the slice's correction is
//     t_corr_j(off) = (Q_meas_j(off) - Q_ideal(off, v_j)) / I_up(v_j)   (t_corr > 0: UP longer)
//                   or the DN pulse by -(...) / I_dn(v_j)                (t_corr < 0),
// with I_up(v), I_dn(v) the slice currents at cptrim 8, linear in v between the pump's measured voltages.
// At the shared reset each slice stretches its winning pulse by t_corr_j of its own offset (t_ch,i - t_ref)
// interpolated linearly in v between the tables' voltages at the present cp (held at the end tables' values
// outside them; outside the measured offsets each t_corr_j keeps its end value): at cptrim 8, cp = v_j and
// the slice's own edge the last of the five, charge against offset comes out as measured, static offset and
// gain included. Q_ideal resets the slice td after the later of its own two edges, as the table's deck does (its
// four slices fed alike); a table from a deck whose measured slices were reset at another, later edge (another
// channel's) would carry that overlap's charge into t_corr.
// The former behaviour (a parameter file without pfd_ncp, which holds one table, taken with cp at 0.9 V from
// the earlier PFD deck: pulse sources through 100 ohm and kit inverters): that table's t_corr, with the
// currents at the pump's middle voltage, at every cp; a note says so at time 0.
// Assertions: the shared reset finds both halves of the slice high; after the reset's start, up and dn are
// both low within the slice's stretch plus 100 ps (but for a half set again by a new edge since); at most
// MaxCp tables. The reset delay's range is checked where it acts (pfd_reset_rnm).
`timescale 1ns / 1fs

module pfd_rnm (
    input  logic ref_in,
    input  logic fb,
    output logic up,
    output logic upb,
    output logic dn,
    output logic dnb,
    output logic rdyn,
    input  logic rn,
    input  logic rst,
    input  real  v_cp_v
);
  import rnm_pkg::*;

  localparam int MaxCp = 8;

  real td_s;
  int  ncp;
  real cp_v[];                        // the tables' pump voltages (one table: its voltage only)
  real off_s[MaxCp][], corr_s[MaxCp][];  // t_corr_j(off), > 0 stretches UP
  real t_up_s, t_dn_s;
  int unsigned n_up, n_dn;            // edges taken by each half (the assertion's "set again since")
  logic in_reset;

  // ready while both halves are high; during the shared reset also while the stretched half is still high, so that
  // the reset holds (and an edge in it is lost) until every slice's outputs are low
  assign rdyn = !((up && dn) || (in_reset && (up || dn)));
  assign in_reset = !rn || rst;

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
    n_up = 0; n_dn = 0;
  end

  always @(posedge ref_in) if (!up && !in_reset) begin
    up = 1'b1; upb = 1'b0;
    t_up_s = `RNM_NOW_S;
    n_up++;
  end

  always @(posedge fb) if (!dn && !in_reset) begin
    dn = 1'b1; dnb = 1'b0;
    t_dn_s = `RNM_NOW_S;
    n_dn++;
  end

  // The stretched half's fall, and the check after the reset (spawned, so that the reset block is ready for the next
  // reset at once).
  task automatic fall_after(input bit is_up, input real d_s);
    #(d_s * 1e9);
    if (is_up) begin up = 1'b0; upb = 1'b1; end
    else begin dn = 1'b0; dnb = 1'b1; end
  endtask

  task automatic check_after(input real d_s, input int unsigned k_up, input int unsigned k_dn);
    #((d_s + 100e-12) * 1e9);
    if (bad(!(up && n_up == k_up) && !(dn && n_dn == k_dn)))
      fail("pfd", "up or dn still high 100 ps after the shared reset and the stretch");
  endtask

  // The shared reset: both outputs low at its start, the winner stretched by t_corr of the slice's own
  // offset at the present cp.
  always @(posedge in_reset) begin
    real c, d_up, d_dn;
    if (bad(up && dn)) fail("pfd", "the shared reset came while a half of the slice was low");
    c = (up && dn) ? stretch(t_dn_s - t_up_s, v_cp_v) : 0.0;
    if (fabs(c) < 1e-15) c = 0.0;                 // below the time precision (1 fs): no stretch
    d_up = (c > 0.0) ? c : 0.0;
    d_dn = (c < 0.0) ? -c : 0.0;
    if (d_up == 0.0) begin up = 1'b0; upb = 1'b1; end
    if (d_dn == 0.0) begin dn = 1'b0; dnb = 1'b1; end
    fork
      if (d_up > 0.0) fall_after(1'b1, d_up);
      if (d_dn > 0.0) fall_after(1'b0, d_dn);
      check_after((d_up > d_dn) ? d_up : d_dn, n_up, n_dn);
    join_none
  end

endmodule
