// ustapll_logic -- top of the ustapll logic: registers, MASH 1-1-1 modulator, DWA generator with
// XOR flags, start-up sequencer, lock / loss-of-lock detector.
//
// Ports
//   in  clk_ref            100 MHz reference
//   in  clk_div            divider lead edge (pll_core pin `lead`)
//   in  rst_n              asynchronous active-low reset; every output is defined during reset
//   in  reg_we, reg_addr[3:0], reg_wdata[7:0]   register write port (map in ustapll_regs.sv)
//   out ratio[3:0]         divider ratio for the next division period (look-ahead, below)
//   out sel[3:0]           sel[i] = 1: channel i takes the lag edge (flag F_i)
//   out band[3:0], kvco[1:0], cptrim[3:0]      VCO band, VCO gain code, pump trim (registers)
//   out preset[2:0]        one-hot control-voltage preset, 3'b000 = released
//   out en                 analog enable (ctrl register bit 3, reset 1)
//   out lock, lol          lock and sticky loss-of-lock (ustapll_lock.sv)
//   out cal_done, cal_fail calibration status: calibration NOT BUILT, both constant 0
//
// Reset values: ratio = 9, sel = 0000, band = 8, kvco = 2, cptrim = 8, preset = 010, en = 1,
//   lock = lol = cal_done = cal_fail = 0; registers K = 37, f = 200, MOD = 1000, step 1/4
//   (N+alpha = 9.3), preset cycles 4, mode 0 (manual).
//
// Timing (fixed by the analog divider)
//   All registers of the clk_ref domain -- the loop registers (modulator, DWA, flags), the
//   register block, the sequencer and the lock detector's sampling side -- are clocked on the
//   FALLING edge of clk_ref. At lock the lead and lag edges sit near the rising edge of clk_ref,
//   so ratio and sel change in the window after the lag edge and before the next lead edge.
//   The divider registers its ratio at the start of each division period, so at each update u
//   (falling edge u after reset release or restart) the logic outputs
//       sel   = F[k]   for the lead edge that ends the current period k = u-1, together with
//       ratio = R[k+1] for the next period (a one-period look-ahead on ratio).
//   Period 0 is the one running at reset release: ratio R[0] = floor(K/Q) (9 for the reset
//   registers), F[0] = 0. The modulator and the DWA advance at every update from update 1 on.
//   Channel i's division ratio for period k is DivN_i[k] = R[k] + F_i[k] - F_i[k-1]; summed over
//   the four channels it equals y[k] = K + c[k] (units of 1/Q).
//   The window holds while the lead edge stays within about T_ref/2 - T_lag - margin of the
//   reference rising edge (about 3.5 ns at 100 MHz and T_lag = 1/0.93 GHz); with a larger phase
//   error during acquisition an update can fall on a lead or lag edge. The transistor loop starts
//   near lock.
//   clk_div is used only by the lock detector (own 3-bit Gray counter, two-flop synchronizer).
//
// Ranges: the analog divider takes 4..15; K must keep floor(y/Q) + 1 within it (ratio is
//   truncated to 4 bits, not clamped). At step 1/4 y/4 - K/4 = c/4 lies in -0.75..+1.0, at step 1
//   y - K = c lies in -3..+4 (see ustapll_mash111.sv).
`timescale 1ns / 1ps
`default_nettype none

module ustapll_logic #(
    parameter int LOCK_WIN     = 64,
    parameter int LOCK_TOL     = 1,
    parameter int LOCK_WINDOWS = 2
) (
    input  logic       clk_ref,
    input  logic       clk_div,
    input  logic       rst_n,
    input  logic       reg_we,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [3:0] ratio,
    output logic [3:0] sel,
    output logic [3:0] band,
    output logic [1:0] kvco,
    output logic [3:0] cptrim,
    output logic [2:0] preset,
    output logic       en,
    output logic       lock,
    output logic       lol,
    output logic       cal_done,
    output logic       cal_fail
);

  logic [7:0]        k_int;
  logic [11:0]       frac, modulus;
  logic              step_q4, en_reg, lol_clear, restart;
  logic [1:0]        mode;
  logic [2:0]        preset_code;
  logic [7:0]        preset_cycles;
  logic signed [3:0] c;
  logic [3:0]        n_dwa;

  ustapll_regs u_regs (
      .clk_ref, .rst_n, .reg_we, .reg_addr, .reg_wdata,
      .k_int, .frac, .modulus, .step_q4, .mode, .en_reg, .lol_clear, .restart,
      .band_reg(band), .kvco_reg(kvco), .cptrim_reg(cptrim), .preset_code, .preset_cycles
  );

  ustapll_mash111 u_mash (
      .clk_ref, .rst_n, .clear(restart), .frac, .modulus, .c
  );

  ustapll_dwa #(.RATIO_RST(4'd9)) u_dwa (
      .clk_ref, .rst_n, .clear(restart), .q4(step_q4), .k_int, .c,
      .ratio, .sel, .n_dwa
  );

  ustapll_seq u_seq (
      .clk_ref, .rst_n, .restart, .mode, .preset_code, .preset_cycles,
      .preset, .cal_done, .cal_fail
  );

  ustapll_lock #(.WIN(LOCK_WIN), .TOL(LOCK_TOL), .LOCK_WINDOWS(LOCK_WINDOWS)) u_lock (
      .clk_ref, .clk_div, .rst_n, .restart, .lol_clear, .lock, .lol
  );

  assign en = en_reg;

  logic unused_ok;
  assign unused_ok = ^n_dwa;

endmodule

`default_nettype wire
