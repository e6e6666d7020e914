// ustapll_regs -- write-only register block of the ustapll logic.
//
// Port: a simple synchronous write port sampled on the FALLING edge of clk_ref (the edge of the
// whole clk_ref domain): when reg_we = 1 at a falling edge, reg_wdata is written to reg_addr.
// reg_we, reg_addr and reg_wdata must be stable around that edge. There is no read port.
// Reset: rst_ni (active low) sets every register to its reset value asynchronously; run_i = 0
// (the synchronised reset release, ustapll_rst_sync) holds them there, so writes at the first
// two falling edges after rst_ni rises are ignored.
//
// Register map (addr: bits = field, reset value; the parameters are those of ustapll_logic)
//   0x0 [7:0] K            integer word of (N+alpha)*Q                  37   (0x25)
//   0x1 [7:0] f[7:0]       fractional numerator, low byte     (staged)  200  (f = 0x0C8)
//   0x2 [3:0] f[11:8]      fractional numerator, high nibble  (staged)  0
//   0x3 [7:0] MOD[7:0]     modulus, low byte                  (staged)  0xE8 (MOD = 1000 = 0x3E8)
//   0x4 [3:0] MOD[11:8]    modulus, high nibble; the write COMMITS      0x3
//                          f and MOD: at that falling edge the staged f (from 0x1, 0x2) and
//                          MOD (0x3 and this write) are copied together into the modulator's
//                          words (frac_o, modulus_o), and commit_o is high at that edge (from
//                          the write port, not registered) so that the modulator clears its
//                          accumulators at the same edge: none is ever left above a smaller
//                          new MOD. The copy is sanitised: MOD = 0 is taken as
//                          1 and f >= MOD as MOD - 1, so the modulator's words always satisfy
//                          1 <= MOD and f < MOD.
//   0x5 ctrl  [0]   step   1 = step 1/4 (Q = 4), 0 = step 1 (Q = 1)     1
//             [2:1] mode   0 manual start from the code registers;     ModeRst (product 3)
//                          1 band search, 2 pump-current trim, 3 both (ustapll_seq.sv); the
//                          sequencer reads it at reset release and at a restart
//             [3]   en     analog enable output `en`                    1
//             [4]   sat_clear  write 1: clear the sticky `ratio_sat` flag (self-clearing pulse)
//             [5]   reserved, write 0
//             [6]   lol_clear  write 1: clear the sticky `lol` flag (self-clearing pulse)
//             [7]   restart    write 1: restart (self-clearing pulse): modulator, DWA, start-up
//                              sequence and lock detector restart from their reset state, and
//                              lol and ratio_sat are cleared
//   0x6 [3:0] band, [5:4] kvco                                          BandRst 8, KvcoRst 2
//   0x7 [3:0] cptrim                                                    CptrimRst 8
//   0x8 [2:0] preset code  one-hot ladder selection of the manual start  PresetCodeRst 3'b010
//   0x9 [7:0] preset cycles  of the manual start                        PresetCyclesRst 4
//   0xA..0xF  reserved, writes ignored
// Reset value N+alpha = (37 + 200/1000)/4 = 9.3 at step 1/4.
// In a calibrating mode the outputs band and cptrim come from the sequencer (ustapll_seq.sv),
// not from 0x6 and 0x7; kvco always comes from 0x6.
// The pulses lol_clear, sat_clear and restart are high for the one clk_ref cycle after the
// writing edge; commit_o is high before the committing edge (it acts at that edge).
`timescale 1ns / 1ps
`default_nettype none

module ustapll_regs #(
    parameter logic [3:0] BandRst         = 4'd8,
    parameter logic [1:0] KvcoRst         = 2'd2,
    parameter logic [3:0] CptrimRst       = 4'd8,
    parameter logic [2:0] PresetCodeRst   = 3'b010,
    parameter logic [7:0] PresetCyclesRst = 8'd4,
    parameter logic [1:0] ModeRst         = 2'd3
) (
    input  logic        clk_ref,
    input  logic        rst_ni,
    input  logic        run_i,
    input  logic        reg_we,
    input  logic [3:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    output logic [7:0]  k_int,
    output logic [11:0] frac_o,
    output logic [11:0] modulus_o,
    output logic        commit_o,
    output logic        step_q4,
    output logic [1:0]  mode,
    output logic        en_reg,
    output logic        sat_clear,
    output logic        lol_clear,
    output logic        restart,
    output logic [3:0]  band_reg,
    output logic [1:0]  kvco_reg,
    output logic [3:0]  cptrim_reg,
    output logic [2:0]  preset_code,
    output logic [7:0]  preset_cycles
);

  logic [11:0] frac_stage_q;
  logic [7:0]  mod_stage_q;    // MOD[11:8] comes with the committing write
  logic [11:0] mod_new, mod_safe, frac_safe;

  // The MOD written at 0x4 (its high nibble from this write), sanitised with the staged f.
  assign mod_new   = {reg_wdata[3:0], mod_stage_q};
  assign commit_o  = run_i && reg_we && (reg_addr == 4'h4);
  assign mod_safe  = (mod_new == 12'd0) ? 12'd1 : mod_new;
  assign frac_safe = (frac_stage_q >= mod_safe) ? (mod_safe - 12'd1) : frac_stage_q;

  always_ff @(negedge clk_ref or negedge rst_ni) begin
    if (!rst_ni) begin
      k_int         <= 8'd37;
      frac_stage_q  <= 12'd200;
      mod_stage_q   <= 8'hE8;
      frac_o        <= 12'd200;
      modulus_o     <= 12'd1000;
      step_q4       <= 1'b1;
      mode          <= ModeRst;
      en_reg        <= 1'b1;
      sat_clear     <= 1'b0;
      lol_clear     <= 1'b0;
      restart       <= 1'b0;
      band_reg      <= BandRst;
      kvco_reg      <= KvcoRst;
      cptrim_reg    <= CptrimRst;
      preset_code   <= PresetCodeRst;
      preset_cycles <= PresetCyclesRst;
    end else if (!run_i) begin
      k_int         <= 8'd37;
      frac_stage_q  <= 12'd200;
      mod_stage_q   <= 8'hE8;
      frac_o        <= 12'd200;
      modulus_o     <= 12'd1000;
      step_q4       <= 1'b1;
      mode          <= ModeRst;
      en_reg        <= 1'b1;
      sat_clear     <= 1'b0;
      lol_clear     <= 1'b0;
      restart       <= 1'b0;
      band_reg      <= BandRst;
      kvco_reg      <= KvcoRst;
      cptrim_reg    <= CptrimRst;
      preset_code   <= PresetCodeRst;
      preset_cycles <= PresetCyclesRst;
    end else begin
      sat_clear <= 1'b0;
      lol_clear <= 1'b0;
      restart   <= 1'b0;
      if (reg_we) begin
        case (reg_addr)
          4'h0: k_int              <= reg_wdata;
          4'h1: frac_stage_q[7:0]  <= reg_wdata;
          4'h2: frac_stage_q[11:8] <= reg_wdata[3:0];
          4'h3: mod_stage_q        <= reg_wdata;
          4'h4: begin
            frac_o            <= frac_safe;
            modulus_o         <= mod_safe;
          end
          4'h5: begin
            step_q4   <= reg_wdata[0];
            mode      <= reg_wdata[2:1];
            en_reg    <= reg_wdata[3];
            sat_clear <= reg_wdata[4];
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
