// vctrl_preset_rnm -- real-number model of analog/vctrl_preset.sp, the switches that hold cp at a
// ladder voltage.
//
// Ports (analog/vctrl_preset.sp: vdd vss preset0..2 cp): preset the one-hot code; the switch onto cp is
// given to lpf_rnm as a Thevenin pair, g_hold_s (0 when released) to v_hold_v.
// Function: code 001 / 010 / 100 holds cp at the measured voltage preset_v_c1 / _c2 / _c4 (cp held by
// that code with the filter and idle pump slices, the parameter file) through the measured resistance
// preset_r_hold_ohm_c1 / _c2 / _c4 (the fall of the held cp under a sunk current of the order of the four
// slices' DN current, over that current: benches/model/pump_dc.sp; the block holds cp through an
// amplifier, a few mV at 57.6 uA, analog/vctrl_preset.sp); 000 releases. The hold is a DC Thevenin pair:
// the amplifier's own settling after a step (tens to a hundred ns, analog/vctrl_preset.sp) is left out,
// as the filter's C1 settles through it for microseconds. A parameter file without the resistances (the
// form written before they were measured) takes HoldOhm, the bound of the block's first design (a tap's
// Thevenin resistance plus a transmission gate below 520 Ohm), at every tap.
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

  real v_c1, v_c2, v_c4, r_c1, r_c2, r_c4;

  initial begin
    v_c1 = get("preset_v_c1");
    v_c2 = get("preset_v_c2");
    v_c4 = get("preset_v_c4");
    if (has("preset_r_hold_ohm_c1") || has("preset_r_hold_ohm_c2") || has("preset_r_hold_ohm_c4")) begin
      r_c1 = get("preset_r_hold_ohm_c1");
      r_c2 = get("preset_r_hold_ohm_c2");
      r_c4 = get("preset_r_hold_ohm_c4");
    end else begin
      r_c1 = HoldOhm;
      r_c2 = HoldOhm;
      r_c4 = HoldOhm;
      $display("note: vctrl_preset_rnm: the parameter file holds no hold resistance: %0.1f ohm at every tap", HoldOhm);
    end
    if (bad(r_c1 > 0.0 && r_c2 > 0.0 && r_c4 > 0.0)) fail("vctrl_preset", "a hold resistance is not positive");
    g_hold_s = 0.0;
    v_hold_v = 0.0;
  end

  always @(preset) begin
    if (bad(preset == 3'b000 || preset == 3'b001 || preset == 3'b010 || preset == 3'b100)) fail("vctrl_preset",
          $sformatf("preset code %03b is not one-hot", preset));
    case (preset)
      3'b001:  begin v_hold_v = v_c1; g_hold_s = 1.0 / r_c1; end
      3'b010:  begin v_hold_v = v_c2; g_hold_s = 1.0 / r_c2; end
      3'b100:  begin v_hold_v = v_c4; g_hold_s = 1.0 / r_c4; end
      default: begin v_hold_v = 0.0;  g_hold_s = 0.0; end
    endcase
  end

endmodule
