// phase_sel_rnm -- real-number model of analog/phase_sel.sp: lead flop, lag flop, four phase-select
// multiplexers and four retiming flops.
//
// Ports (analog/phase_sel.sp: vdd vss ck ckb div sel0..3 lead ch0..3): ckb carries no function (a load
// in the transistor block).
// Function ("A Fractional-N PLL With Space-Time Averaging for Quantization Noise Reduction", Section IV,
// equation (14)): on each rising edge of ck, lead takes div, lag takes lead (one VCO cycle later), and
// channel i takes lag where sel_i = 1 and lead where sel_i = 0. Outputs follow the ck edge by the
// measured delays: lead by lead_delay_s, each channel by ch_delay_s (the parameter file).
// Assertions: sel changes only while lead and lag are both low (the transistor block's sel window),
// judged at lock; the delays are below a VCO period.
`timescale 1ns / 1fs

module phase_sel_rnm (
    input  logic       ck,
    input  logic       ckb,
    input  logic       div,
    input  logic [3:0] sel,
    output logic       lead,
    output logic [3:0] ch
);
  import rnm_pkg::*;

  real  lead_delay_s, ch_delay_s;
  logic lead_q, lag_q;          // flop states at the ck edge (before the output delay)
  real  t_ck_s;                 // last rising edge of ck

  initial begin
    lead_delay_s = get("lead_delay_s");
    ch_delay_s   = get("ch_delay_s");
    if (!(lead_delay_s > 0.0 && ch_delay_s > 0.0)) $fatal(1, "phase_sel_rnm: delays must be positive");
    lead_q = 1'b0;
    lag_q = 1'b0;
    lead = 1'b0;
    ch = 4'b0000;
    t_ck_s = 0.0;
  end

  always @(posedge ck) begin
    logic [3:0] pick;
    real period;
    period = `RNM_NOW_S - t_ck_s;
    if (bad(t_ck_s == 0.0 || (lead_delay_s < period && ch_delay_s < period))) fail("phase_sel",
          $sformatf("delays %.1f / %.1f ps not below the VCO period %.1f ps", lead_delay_s * 1e12,
                    ch_delay_s * 1e12, period * 1e12));
    t_ck_s = `RNM_NOW_S;
    for (int i = 0; i < 4; i++) pick[i] = sel[i] ? lag_q : lead_q;
    lag_q  <= lead_q;
    lead_q <= div;
    lead   <= #(lead_delay_s * 1e9) div;
    ch     <= #(ch_delay_s * 1e9) pick;
  end

  always @(sel) begin
    if (locked) if (bad(!lead_q && !lag_q)) fail("phase_sel", "sel changed while lead or lag was high");
  end

  logic unused_ckb;
  assign unused_ckb = ckb;

endmodule
