// ustapll_seq -- start-up sequencer of the ustapll logic (manual mode).
//
// Function
//   After reset the analog is enabled (en follows the ctrl register's en bit, reset 1), the
//   control-voltage preset switch selected by the one-hot `preset_code` register (reset 3'b010,
//   the middle ladder voltage) is on, and the modulator runs from the first update. The preset is
//   released (preset = 3'b000) at the PRESET_CYCLES-th falling edge of clk_ref after rst_n rises
//   (PRESET_CYCLES from register 0x9, reset 4; 0 behaves as 1: release at the first edge). While
//   the preset is held, `preset` follows the code register. A loop restart (ctrl bit 7) re-runs
//   the same sequence.
//
// Calibration: NOT BUILT. Modes 1 (band search by counting), 2 (pump-current trim against VCO
//   gain) and 3 (both) are accepted and behave exactly as mode 0 (manual): band, kvco and cptrim
//   come straight from their registers, and cal_done = 0, cal_fail = 0 at all times.
//
// Timing: FALLING edge of clk_ref, asynchronous active-low reset rst_n. During reset
//   preset = 3'b010, matching the reset value of the code register.
`timescale 1ns / 1ps
`default_nettype none

module ustapll_seq (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       restart,
    input  logic [1:0] mode,           // unused until calibration is built
    input  logic [2:0] preset_code,
    input  logic [7:0] preset_cycles,
    output logic [2:0] preset,
    output logic       cal_done,
    output logic       cal_fail
);

  logic [7:0] cnt_q;     // falling edges counted since reset release or restart
  logic       hold_q;    // preset still held

  always_ff @(negedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      cnt_q  <= 8'd0;
      hold_q <= 1'b1;
      preset <= 3'b010;
    end else if (restart) begin
      cnt_q  <= 8'd0;
      hold_q <= 1'b1;
      preset <= preset_code;
    end else if (hold_q) begin
      if ({1'b0, cnt_q} + 9'd1 >= {1'b0, preset_cycles}) begin
        hold_q <= 1'b0;
        preset <= 3'b000;
      end else begin
        cnt_q  <= cnt_q + 8'd1;
        preset <= preset_code;
      end
    end
  end

  // Calibration not built: defined constant outputs.
  assign cal_done = 1'b0;
  assign cal_fail = 1'b0;

  logic unused_mode;
  assign unused_mode = ^mode;

endmodule

`default_nettype wire
