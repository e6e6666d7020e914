// bias_rnm -- real-number model of analog/bias.sp, the mirror bias with the pump trim.
//
// Ports (analog/bias.sp: vdd vss en cptrim0..3 ib_v2i ib_cp0..3): ib_v2i_rel the V2I reference over its
// value in the VCO's measurement (the VCO was measured with this bias at en = 1: 1 or 0); ib_cp_a the
// reference current of each pump slice at the trim code, as the slice's measured currents give it (the
// mean of UP and DN at the middle output voltage of pump_i_*_a_c<C>_*).
// Function: en = 0 turns every output off; en = 1 gives the measured currents at once (the block's own
// start-up time is not in the parameter file, and is not modelled).
// Assertion: the trim code was measured (a parameter file of the loop's subset holds cptrim 8 only).
`timescale 1ns / 1fs

module bias_rnm (
    input  logic       en,
    input  logic [3:0] cptrim,
    output real        ib_v2i_rel,
    output real        ib_cp0_a,
    output real        ib_cp1_a,
    output real        ib_cp2_a,
    output real        ib_cp3_a
);
  import rnm_pkg::*;

  real iref[16];
  bit  have[16];

  initial begin
    int nv, jm;
    nv = get_int("pump_nv");
    jm = nv / 2;
    for (int c = 0; c < 16; c++) begin
      have[c] = has($sformatf("pump_i_up_a_c%0d_%0d", c, jm));
      if (have[c]) iref[c] = 0.5 * (get($sformatf("pump_i_up_a_c%0d_%0d", c, jm)) +
                                    get($sformatf("pump_i_dn_a_c%0d_%0d", c, jm)));
    end
    ib_v2i_rel = 0.0;
    ib_cp0_a = 0.0; ib_cp1_a = 0.0; ib_cp2_a = 0.0; ib_cp3_a = 0.0;
  end

  always @(en or cptrim) begin
    real i;
    int c;
    c = int'(cptrim);          // assigned, not initialised: a declaration's initialiser runs only once
    if (en) if (bad(have[c])) fail("bias", $sformatf("cptrim %0d has no measured pump current", c));
    i = (en && have[c]) ? iref[c] : (en ? iref[8] : 0.0);
    ib_v2i_rel = en ? 1.0 : 0.0;
    ib_cp0_a = i; ib_cp1_a = i; ib_cp2_a = i; ib_cp3_a = i;
  end

endmodule
