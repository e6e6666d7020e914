// cp_slice_rnm -- real-number model of analog/cp_slice.sp, one current-steering pump slice.
//
// Ports (analog/cp_slice.sp: vdd vss ib up upb dn dnb out): ib_a the reference current that the bias
// sinks from the slice (bias_rnm), up/dn the steering drives (upb/dnb carry no function here), v_out_v
// the pump node's voltage, i_out_a the current into it (> 0 sourced).
// Function: i_out = up * I_up(C, v_out) * (1 + MismatchUpRel) - dn * I_dn(C, v_out) * (1 + MismatchDnRel)
// with I_up, I_dn the measured slice currents of the parameter file (pump_i_up_a_c<C>_<j>,
// pump_i_dn_a_c<C>_<j>), linear in v_out between the measured voltages and held at the end values
// outside. The trim code C is the one whose reference current (the mean of UP and DN at the middle
// voltage, as bias_rnm delivers it) equals ib_a; between two measured codes the currents are
// interpolated. The output voltage is read at each switching instant. MismatchUpRel / MismatchDnRel
// set a slice's mismatch (0 by default: the measured slice).
// Assertions: while a source is steered to out, v_out lies within the measured output range (the
// pump's compliance, pump_vout_v_0 .. pump_vout_v_last); ib_a matches a measured code's current.
`timescale 1ns / 1fs

module cp_slice_rnm #(
    parameter real MismatchUpRel = 0.0,
    parameter real MismatchDnRel = 0.0
) (
    input  real  ib_a,
    input  logic up,
    input  logic upb,
    input  logic dn,
    input  logic dnb,
    input  real  v_out_v,
    output real  i_out_a
);
  import rnm_pkg::*;

  real vout[];
  real iup[16][], idn[16][];
  real iref[16];
  bit  have[16];
  int  nv;

  function automatic real current(bit is_up, real ib, real v);
    int lo, hi;
    real w, a, b;
    lo = -1; hi = -1;
    for (int c = 0; c < 16; c++) if (have[c]) begin
      if (iref[c] <= ib * (1.0 + 1e-9)) lo = c;
      if (hi < 0 && iref[c] >= ib * (1.0 - 1e-9)) hi = c;
    end
    if (lo < 0 || hi < 0) begin
      if (checks_on) fail("cp_slice", $sformatf("reference current %.4g A outside the measured trim codes", ib));
      if (lo < 0) lo = hi;
      if (hi < 0) hi = lo;
    end
    a = is_up ? interp(v, vout, iup[lo]) : interp(v, vout, idn[lo]);
    if (hi == lo || iref[hi] == iref[lo]) return a;
    b = is_up ? interp(v, vout, iup[hi]) : interp(v, vout, idn[hi]);
    w = (ib - iref[lo]) / (iref[hi] - iref[lo]);
    return a + w * (b - a);
  endfunction

  initial begin
    int jm;
    nv = get_int("pump_nv");
    vout = table_of("pump_vout_v_", nv);
    jm = nv / 2;
    for (int c = 0; c < 16; c++) begin
      have[c] = has($sformatf("pump_i_up_a_c%0d_0", c));
      if (have[c]) begin
        iup[c] = table_of($sformatf("pump_i_up_a_c%0d_", c), nv);
        idn[c] = table_of($sformatf("pump_i_dn_a_c%0d_", c), nv);
        iref[c] = 0.5 * (iup[c][jm] + idn[c][jm]);
      end
    end
    if (!have[8]) $fatal(1, "cp_slice_rnm: the parameter file has no pump currents at cptrim 8");
    i_out_a = 0.0;
  end

  always @(up or dn or ib_a) begin
    real i;
    i = 0.0;
    if (up || dn)
      if (bad(v_out_v >= vout[0] && v_out_v <= vout[nv-1])) fail("cp_slice",
            $sformatf("out at %.4f V outside the measured compliance %.2f..%.2f V", v_out_v, vout[0], vout[nv-1]));
    if (ib_a > 0.0) begin
      if (up) i += current(1'b1, ib_a, v_out_v) * (1.0 + MismatchUpRel);
      if (dn) i -= current(1'b0, ib_a, v_out_v) * (1.0 + MismatchDnRel);
    end
    i_out_a = i;
  end

  logic unused;
  assign unused = upb ^ dnb;

endmodule
