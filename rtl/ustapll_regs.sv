// ustapll_regs -- write-only register block of the ustapll logic.
//
// Port: a simple synchronous write port sampled on the FALLING edge of clk_ref (the edge of the
// whole clk_ref domain), and REGISTERED: when reg_we = 1 at a falling edge, reg_addr and
// reg_wdata are taken into the port's own flops there, and the write lands at the NEXT falling
// edge. reg_we, reg_addr and reg_wdata must be stable around the sampling edge; only those flops
// (and the look-ahead of K and the step, a 2:1 select) follow the pins. There is no read port.
// The look-ahead: k_next and step_next are K and the step as they will be after the next edge,
// and frac_next is f after it (a commit's sanitised f while a commit is pending): the modulator
// and the DWA, which run one update ahead, take them (ustapll_logic.sv).
// Reset: rst_ni (active low) sets every register to its reset value asynchronously; run_i = 0
// (the synchronised reset release, ustapll_rst_sync) holds them there, so writes sampled at the
// first two falling edges after rst_ni rises are ignored. Every register's reset value is written
// once (RegsRst).
// Clock: the port's flops and the look-ahead of K and the step take clk_ref's falling edge at every
// cycle; every other register the same edge through the kit's clock gate (ustapll_cg.sv), which is
// off while no write lands, no pulse is to clear and the reset hold is off (below: the gated clock).
//
// Register map (addr: bits = field, reset value; the parameters are those of ustapll_logic)
//   0x0 [7:0] K            integer word of (N+alpha)*Q                  KRst (37 = 0x25)
//   0x1 [7:0] f[7:0]       fractional numerator, low byte     (staged)  FracRst (200 = 0x0C8)
//   0x2 [3:0] f[11:8]      fractional numerator, high nibble  (staged)
//   0x3 [7:0] MOD[7:0]     modulus, low byte                  (staged)  ModRst (1000 = 0x3E8)
//   0x4 [3:0] MOD[11:8]    modulus, high nibble; the write COMMITS
//                          f and MOD: at the edge where it lands the staged f (from 0x1, 0x2) and
//                          MOD (0x3 and this write) are copied together into the modulator's
//                          words (frac_o, mod_m1_o = MOD - 1), and commit_o is high in the cycle
//                          before that edge so that the modulator clears its accumulators at the
//                          same edge: none is ever left above a smaller new MOD. The copy is
//                          sanitised: MOD = 0 is taken as 1 and f >= MOD as MOD - 1, so the
//                          modulator's words always satisfy 1 <= MOD and f < MOD. The terms of
//                          the staged words (f[7:0] >= MOD[7:0], MOD[7:0] = 0, f = 0, MOD[7:0] -
//                          1) are registered as they are written; only 4-bit compares of the
//                          written nibble and its 4-bit decrement remain at the commit. The reset
//                          words are sanitised the same way.
//   0x5 ctrl  [0]   step   1 = step 1/4 (Q = 4), 0 = step 1 (Q = 1)     1
//             [2:1] mode   0 manual start from the code registers;     ModeRst (product 3)
//                          1 band search, 2 pump-current trim, 3 both (ustapll_seq.sv); the
//                          sequencer reads it at reset release and at a restart
//             [3]   en     analog enable output `en`                    1
//                          After en returns to 1, write restart (ctrl bit 7). The sequencer
//                          does not read en. A lock lost while en = 0 starts a recalibration at
//                          once, with the bias off, and that recalibration can end in FAIL
//                          (cal_fail = 1).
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
// Reset value N+alpha = (KRst + FracRst/ModRst)/4 at step 1/4 ((37 + 200/1000)/4 = 9.3 for the
// defaults).
// In a calibrating mode the outputs band and cptrim come from the sequencer (ustapll_seq.sv),
// not from 0x6 and 0x7; kvco always comes from 0x6.
// The pulses lol_clear, sat_clear and restart are high for the one clk_ref cycle after the edge
// where their write lands; commit_o is high before the committing edge (it acts at that edge).
`timescale 1ns / 1ps
`default_nettype none

module ustapll_regs #(
    parameter logic [7:0]  KRst            = 8'd37,
    parameter logic [11:0] FracRst         = 12'd200,
    parameter logic [11:0] ModRst          = 12'd1000,
    parameter logic [3:0]  BandRst         = 4'd8,
    parameter logic [1:0]  KvcoRst         = 2'd2,
    parameter logic [3:0]  CptrimRst       = 4'd8,
    parameter logic [2:0]  PresetCodeRst   = 3'b010,
    parameter logic [7:0]  PresetCyclesRst = 8'd4,
    parameter logic [1:0]  ModeRst         = 2'd3
) (
    input  logic        clk_ref,
    input  logic        rst_ni,
    input  logic        run_i,
    input  logic        reg_we,
    input  logic [3:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    output logic [7:0]  k_int,
    output logic [11:0] frac_o,
    output logic [11:0] mod_m1_o,    // MOD - 1
    output logic        commit_o,
    output logic        step_q4,
    output logic [7:0]  k_next,      // K, f and the step as they will be after the next edge
    output logic [11:0] frac_next,
    output logic        step_next,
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

  // The reset words of f and MOD, sanitised as a commit sanitises them (design arithmetic on the
  // parameters: MOD = 0 is taken as 1, f >= MOD as MOD - 1).
  localparam logic [11:0] ModSafeRst  = (ModRst == 12'd0) ? 12'd1 : ModRst;
  localparam logic [11:0] FracSafeRst = (FracRst >= ModSafeRst) ? ModSafeRst - 12'd1 : FracRst;

  // Every register of the block, with its reset value written once.
  typedef struct packed {
    logic        wr;             // the write port, registered: a write lands one edge after it
    logic [3:0]  wr_addr;
    logic [7:0]  wr_data;
    logic [7:0]  k_ahead;        // K and the step as they will be after the next edge
    logic        step_ahead;
    logic [7:0]  k_int;
    logic [11:0] frac_stage;
    logic [7:0]  mod_stage;      // MOD[7:0]; MOD[11:8] comes with the committing write
    logic        lo_ge;          // terms of the staged words, formed as they are written:
    logic        lo_zero;        //   f[7:0] >= MOD[7:0], MOD[7:0] = 0, f = 0, MOD[7:0] - 1
    logic        f_zero;
    logic [7:0]  lo_m1;
    logic [11:0] frac;
    logic [11:0] mod_m1;
    logic        step_q4;
    logic [1:0]  mode;
    logic        en;
    logic        sat_clear;
    logic        lol_clear;
    logic        restart;
    logic [3:0]  band;
    logic [1:0]  kvco;
    logic [3:0]  cptrim;
    logic [2:0]  preset_code;
    logic [7:0]  preset_cycles;
  } regs_t;

  // The reset value of every register, in the order of the fields above.
  localparam logic [11:0] ModM1Rst = ModSafeRst - 12'd1;
  localparam logic [7:0]  LoM1Rst  = ModRst[7:0] - 8'd1;
  localparam regs_t RegsRst = {
      1'b0, 4'd0, 8'd0, // no write pending
      KRst, 1'b1,       // K and the step ahead
      KRst, FracRst, ModRst[7:0],
      (FracRst[7:0] >= ModRst[7:0]), (ModRst[7:0] == 8'd0), (FracRst == 12'd0), LoM1Rst,
      FracSafeRst, ModM1Rst,
      1'b1,             // step 1/4
      ModeRst,
      1'b1,             // en
      3'b000,           // sat_clear, lol_clear, restart
      BandRst, KvcoRst, CptrimRst, PresetCodeRst, PresetCyclesRst};

  // The loop's words (K and the step, ahead and landed, the staged words and their terms, f and
  // MOD - 1) are held in their flops XOR their reset value, so that those flops reset to 0: a flop
  // with an asynchronous set is slower from its clock to Q than one with a reset (1.24 to 1.51 ns
  // against 0.82 to 0.97 ns at ss_n40C_1v60 in the flow's unsized synthesis), and these words start
  // the loop's longest paths. The XOR with the constant is an inverter on the bits whose reset
  // value is 1. The other registers (the port's flops, the mode, en and the pulses, and the analog
  // controls band, kvco, cptrim, preset) are held as they are: their outputs come straight from
  // their flops.
  localparam regs_t LoopWords = {
      1'b0, 4'd0, 8'd0, 8'hFF, 1'b1, 8'hFF, 12'hFFF, 8'hFF, 1'b1, 1'b1, 1'b1, 8'hFF, 12'hFFF,
      12'hFFF, 1'b1, 2'b00, 1'b0, 3'b000, 4'd0, 2'd0, 4'd0, 3'd0, 8'd0};
  localparam regs_t XorRst = RegsRst & LoopWords;

  // The flops that take an input at every edge (the write port and the words ahead, which a write sampled at the
  // edge sets) run on clk_ref's falling edge; every other one on the rising edge of clk_g, the inverted
  // reference gated (ustapll_cg.sv), which is clk_ref's falling edge gated off at the edges where none of them can
  // change (ustapll_cg.sv): no write landing (wr), no pulse to clear (sat_clear, lol_clear, restart) and no reset
  // hold (run_i = 1). Then d equals q in each of them: the case below assigns nothing, the pulses are 0 already
  // and the staged words' terms are formed from the staged words that they were formed from. The enable's terms
  // are registers of this block and the reset synchroniser's, launched at the falling edge before; the gate's latch
  // closes at the falling edge that it gates (the port's inputs reach it only through the port's flops).
  // RunMask: the first 22 bits of regs_t (wr, wr_addr, wr_data, k_ahead, step_ahead).
  localparam regs_t AllOnes = '1;
  localparam regs_t RunMask = ~(AllOnes >> 22);
  regs_t q, d, qx, qx_run, qx_gated;
  logic  clk_g, cg_en;
  assign qx = (qx_run & RunMask) | (qx_gated & ~RunMask);
  assign q  = qx ^ XorRst;
  assign cg_en = q.wr || q.sat_clear || q.lol_clear || q.restart || !run_i;
  ustapll_cg u_cg (.clk_i(!clk_ref), .en_i(cg_en), .gclk_o(clk_g));

  // ---- The commit's sanitising, split at the nibble boundary.
  // The staged registers (f, MOD[7:0]) were written at earlier edges: every term that depends on
  // them alone (f[7:0] >= MOD[7:0], MOD[7:0] = 0, f = 0, MOD[7:0] - 1) is registered as they are
  // written. At the committing edge only 4-bit compares of the written nibble w = MOD[11:8]
  // (against f[11:8] and against 0), the 4-bit decrement w - 1 and the final selects remain, and
  // the modulator's clear at that edge loads the new f (frac_next) through them.
  logic [3:0] w, f_hi, w_m1;
  logic       mod_zero, f_ge, hi_gt, hi_eq;
  logic [11:0] mod_m1_new, frac_new;

  assign f_hi      = q.frac_stage[11:8];
  assign w         = q.wr_data[3:0];
  assign mod_zero  = q.lo_zero && (w == 4'd0);
  assign hi_gt     = (f_hi > w);
  assign hi_eq     = (f_hi == w);
  assign w_m1      = w - 4'd1;
  // f >= MOD (MOD = 0 is taken as 1: f >= 1)
  assign f_ge      = mod_zero ? !q.f_zero : (hi_gt || (hi_eq && q.lo_ge));
  // MOD - 1 of the sanitised MOD: 0 for MOD = 0, else {w - borrow, MOD[7:0] - 1}
  assign mod_m1_new = mod_zero ? 12'd0 : {q.lo_zero ? w_m1 : w, q.lo_m1};
  assign frac_new   = f_ge ? mod_m1_new : q.frac_stage;

  logic [7:0] wd;
  assign wd       = q.wr_data;
  assign commit_o = q.wr && (q.wr_addr == 4'h4);

  always_comb begin
    d = q;
    d.wr        = reg_we;
    d.wr_addr   = reg_addr;
    d.wr_data   = reg_wdata;
    d.sat_clear = 1'b0;
    d.lol_clear = 1'b0;
    d.restart   = 1'b0;
    if (q.wr) begin
      case (q.wr_addr)
        4'h0: d.k_int            = wd;
        4'h1: d.frac_stage[7:0]  = wd;
        4'h2: d.frac_stage[11:8] = wd[3:0];
        4'h3: d.mod_stage        = wd;
        4'h4: begin
          d.frac   = frac_new;
          d.mod_m1 = mod_m1_new;
        end
        4'h5: begin
          d.step_q4   = wd[0];
          d.mode      = wd[2:1];
          d.en        = wd[3];
          d.sat_clear = wd[4];
          d.lol_clear = wd[6];
          d.restart   = wd[7];
        end
        4'h6: begin
          d.band = wd[3:0];
          d.kvco = wd[5:4];
        end
        4'h7: d.cptrim        = wd[3:0];
        4'h8: d.preset_code   = wd[2:0];
        4'h9: d.preset_cycles = wd;
        default: ;
      endcase
    end
    // The staged words' terms, as the staged registers will be after this edge.
    d.lo_ge   = (d.frac_stage[7:0] >= d.mod_stage);
    d.lo_zero = (d.mod_stage == 8'd0);
    d.f_zero  = (d.frac_stage == 12'd0);
    d.lo_m1   = d.mod_stage - 8'd1;
    // K and the step after the next edge: the write sampled now lands there.
    d.k_ahead    = (reg_we && reg_addr == 4'h0) ? reg_wdata : d.k_int;
    d.step_ahead = (reg_we && reg_addr == 4'h5) ? reg_wdata[0] : d.step_q4;
  end

  always_ff @(negedge clk_ref or negedge rst_ni) begin
    if (!rst_ni)     qx_run <= (RegsRst ^ XorRst) & RunMask;   // q = RegsRst
    else if (!run_i) qx_run <= (RegsRst ^ XorRst) & RunMask;
    else             qx_run <= (d ^ XorRst) & RunMask;
  end
  always_ff @(posedge clk_g or negedge rst_ni) begin
    if (!rst_ni)     qx_gated <= (RegsRst ^ XorRst) & ~RunMask;
    else if (!run_i) qx_gated <= (RegsRst ^ XorRst) & ~RunMask;
    else             qx_gated <= (d ^ XorRst) & ~RunMask;
  end

  assign k_int         = q.k_int;
  assign k_next        = q.k_ahead;
  assign frac_next     = d.frac;
  assign step_next     = q.step_ahead;
  assign frac_o        = q.frac;
  assign mod_m1_o      = q.mod_m1;
  assign step_q4       = q.step_q4;
  assign mode          = q.mode;
  assign en_reg        = q.en;
  assign sat_clear     = q.sat_clear;
  assign lol_clear     = q.lol_clear;
  assign restart       = q.restart;
  assign band_reg      = q.band;
  assign kvco_reg      = q.kvco;
  assign cptrim_reg    = q.cptrim;
  assign preset_code   = q.preset_code;
  assign preset_cycles = q.preset_cycles;

endmodule

`default_nettype wire
