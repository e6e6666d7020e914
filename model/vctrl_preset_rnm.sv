// vctrl_preset_rnm -- real-number model of analog/vctrl_preset.sp, the switches that hold cp at a
// ladder voltage.
//
// Ports (analog/vctrl_preset.sp: vdd vss preset0..2 cp): preset the one-hot code; the switch onto cp is
// given to lpf_rnm as a Thevenin pair, g_hold_s (0 when released) to v_hold_v.
// Function: code 001 / 010 / 100 holds cp at the measured voltage preset_v_c1 / _c2 / _c4 (cp held by
// that code with the filter and idle pump slices, the parameter file) through HoldOhm; 000 releases.
// HoldOhm is not measured by the model's measurement; it is the block's design bound (tap Thevenin
// resistance plus transmission gate below 520 Ohm at every corner, analog/vctrl_preset.sp, Sizing), so
// the model's hold is never stiffer than the block's.
// Assertion: the code is one-hot or 000 (two taps on at once would short the ladder).
`timescale 1ns / 1fs

module vctrl_preset_rnm #(
    parameter real HoldOhm = 520.0
) (
    input  logic [2:0] preset,
    output real        g_hold_s,
    output real        v_hold_v
);
  import rnm_pkg::*;

  real v_c1, v_c2, v_c4;

  initial begin
    v_c1 = get("preset_v_c1");
    v_c2 = get("preset_v_c2");
    v_c4 = get("preset_v_c4");
    g_hold_s = 0.0;
    v_hold_v = 0.0;
  end

  always @(preset) begin
    if (bad(preset == 3'b000 || preset == 3'b001 || preset == 3'b010 || preset == 3'b100)) fail("vctrl_preset",
          $sformatf("preset code %03b is not one-hot", preset));
    case (preset)
      3'b001:  begin v_hold_v = v_c1; g_hold_s = 1.0 / HoldOhm; end
      3'b010:  begin v_hold_v = v_c2; g_hold_s = 1.0 / HoldOhm; end
      3'b100:  begin v_hold_v = v_c4; g_hold_s = 1.0 / HoldOhm; end
      default: begin v_hold_v = 0.0;  g_hold_s = 0.0; end
    endcase
  end

endmodule
