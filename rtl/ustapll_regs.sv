// ustapll_regs -- write-only register block of the ustapll logic.
//
// Port: a simple synchronous write port sampled on the FALLING edge of clk_ref (the logic's only
// clock edge): when reg_we = 1 at a falling edge, reg_wdata is written to reg_addr. reg_we,
// reg_addr and reg_wdata must be stable around that edge. Asynchronous active-low reset rst_n.
// There is no read port.
//
// Register map (addr: bits = field, reset value)
//   0x0 [7:0] K            integer word of (N+alpha)*Q                  37   (0x25)
//   0x1 [7:0] f[7:0]       fractional numerator, low byte               200  (f = 0x0C8)
//   0x2 [3:0] f[11:8]      fractional numerator, high nibble            0
//   0x3 [7:0] MOD[7:0]     modulus, low byte                            0xE8 (MOD = 1000 = 0x3E8)
//   0x4 [3:0] MOD[11:8]    modulus, high nibble                         0x3
//   0x5 ctrl  [0]   step   1 = step 1/4 (Q = 4), 0 = step 1 (Q = 1)     1
//             [2:1] mode   0 manual; 1 band search, 2 pump trim,        0
//                          3 both: calibrations NOT BUILT, behave as manual
//             [3]   en     analog enable output `en`                    1
//             [6]   lol_clear  write 1: clear the sticky `lol` flag (self-clearing pulse)
//             [7]   restart    write 1: loop restart (self-clearing pulse): modulator, DWA,
//                              start-up sequence and lock detector restart from their reset state
//   0x6 [3:0] band, [5:4] kvco                                          band 8, kvco 2 (gain 1.0)
//   0x7 [3:0] cptrim                                                    8
//   0x8 [2:0] preset code  one-hot ladder selection during start-up     3'b010 (middle voltage)
//   0x9 [7:0] preset cycles  PRESET_CYCLES                              4
//   0xA..0xF  reserved, writes ignored
// Reset value N+alpha = (37 + 200/1000)/4 = 9.3 at step 1/4.
// The pulses lol_clear and restart are high for the one clk_ref cycle after the writing edge.
`timescale 1ns / 1ps
`default_nettype none

module ustapll_regs (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        reg_we,
    input  logic [3:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    output logic [7:0]  k_int,
    output logic [11:0] frac,
    output logic [11:0] modulus,
    output logic        step_q4,
    output logic [1:0]  mode,
    output logic        en_reg,
    output logic        lol_clear,
    output logic        restart,
    output logic [3:0]  band_reg,
    output logic [1:0]  kvco_reg,
    output logic [3:0]  cptrim_reg,
    output logic [2:0]  preset_code,
    output logic [7:0]  preset_cycles
);

  always_ff @(negedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      k_int         <= 8'd37;
      frac          <= 12'd200;
      modulus       <= 12'd1000;
      step_q4       <= 1'b1;
      mode          <= 2'd0;
      en_reg        <= 1'b1;
      lol_clear     <= 1'b0;
      restart       <= 1'b0;
      band_reg      <= 4'd8;
      kvco_reg      <= 2'd2;
      cptrim_reg    <= 4'd8;
      preset_code   <= 3'b010;
      preset_cycles <= 8'd4;
    end else begin
      lol_clear <= 1'b0;
      restart   <= 1'b0;
      if (reg_we) begin
        case (reg_addr)
          4'h0: k_int          <= reg_wdata;
          4'h1: frac[7:0]      <= reg_wdata;
          4'h2: frac[11:8]     <= reg_wdata[3:0];
          4'h3: modulus[7:0]   <= reg_wdata;
          4'h4: modulus[11:8]  <= reg_wdata[3:0];
          4'h5: begin
            step_q4   <= reg_wdata[0];
            mode      <= reg_wdata[2:1];
            en_reg    <= reg_wdata[3];
            lol_clear <= reg_wdata[6];
            restart   <= reg_wdata[7];
          end
          4'h6: begin
            band_reg <= reg_wdata[3:0];
            kvco_reg <= reg_wdata[5:4];
          end
          4'h7: cptrim_reg    <= reg_wdata[3:0];
          4'h8: preset_code   <= reg_wdata[2:0];
          4'h9: preset_cycles <= reg_wdata;
          default: ;
        endcase
      end
    end
  end

endmodule

`default_nettype wire
