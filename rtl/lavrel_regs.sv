// lavrel_regs: the register port of lavrel_logic. Synchronous, on ckw. The port's inputs are taken into
// registers first (the host's timing): a write presented on the rising edge where reg_wr is high
// reaches its register on the next edge; reg_rdata gives, two cycles after an address is presented,
// the register at that address (reads have no side effect). Unused addresses read 0.
// The map (16-bit registers; docs/logic.md has the same table):
//   0x00 CTRL     rw  [0] train_en (1)  [1] cdr_en (1)  [2] track_en (1)  [3] prbs_en (1)
//                     [4] odd_lead (0)  [6] force_pi (0)  [7] force_th (0)  [9:8] boost (BOOST_DEFAULT)
//                     [15] restart: writing 1 restarts training (reads 0)
//   0x01 STATUS   ro  [3:0] state  [4] tx_ready  [5] locked  [6] trained  [7] flag_cal  [8] flag_lock
//                     [9] flag_adapt  [10] prbs_locked  [11] sat of level -3  [12] sat of level +3
//                     [13] signal detected  [14] a calibration engine of the phase is stuck at a range end
//   0x02 PI       ro  [5:0] data PI code  [13:8] edge PI code
//   0x03 FREQ     ro  frequency register, signed, 2^-10 code a word (1 = 0.95 ppm), sign-extended
//   0x04 FORCE_PI rw  [5:0] the data PI code while force_pi (0)
//   0x05 ERR_LO   ro  PRBS errors [15:0]; a write to 0x05 clears errors and words
//   0x06 ERR_HI   ro  PRBS errors [31:16]
//   0x07 WORDS_LO ro  64-bit words compared while locked [15:0]
//   0x08 WORDS_HI ro  [31:16]
//   0x09 LEVEL_LO ro  [7:0] level -3, [15:8] level -1 (signed codes above the error slicer's zero)
//   0x0A LEVEL_HI ro  [7:0] level +1, [15:8] level +3
//   0x0B TRAIN    ro  words from the start of training to traffic (saturates at 65535)
//   0x10+s TH_FORCE[s] rw [6:0] code of slicer s while force_th (64); s = e0 e1 e2 ee er o0 o1 o2 oe
//   0x20+s TH[s]       ro [6:0] code applied to slicer s, [14:8] its calibrated zero code
`default_nettype none

module lavrel_regs import lavrel_pkg::*; (
  input  logic                    clk,
  input  logic                    rst_n,
  input  logic [5:0]              reg_addr,
  input  logic                    reg_wr,
  input  logic [15:0]             reg_wdata,
  output logic [15:0]             reg_rdata,
  // control
  output logic                    train_en, cdr_en, track_en, prbs_en, odd_lead, force_pi, force_th,
  output logic [1:0]              boost,
  output logic                    restart,       // one cycle
  output logic                    prbs_clear,    // one cycle
  output logic [PI_BITS-1:0]      force_pi_code,
  output logic [N_SL*TH_BITS-1:0] force_th_flat,
  // status
  input  logic [15:0]             status,
  input  logic [PI_BITS-1:0]      pi_data, pi_edge,
  input  logic [15:0]             freq16,
  input  logic [31:0]             prbs_errors, prbs_words,
  input  logic [4*LV_BITS-1:0]    lvl_flat,
  input  logic [15:0]             train_words,
  input  logic [N_SL*TH_BITS-1:0] th_flat, zero_flat
);
  logic [TH_BITS-1:0] th_force [N_SL];
  logic [5:0]  addr_r;                   // the port's inputs, registered
  logic        wr_r;
  logic [15:0] wdata_r;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      addr_r <= '0; wr_r <= 1'b0; wdata_r <= '0;
    end else begin
      addr_r <= reg_addr; wr_r <= reg_wr; wdata_r <= reg_wdata;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      train_en <= 1'b1; cdr_en <= 1'b1; track_en <= 1'b1; prbs_en <= 1'b1; odd_lead <= 1'b0;
      force_pi <= 1'b0; force_th <= 1'b0; boost <= 2'(BOOST_DEFAULT);
      restart <= 1'b0; prbs_clear <= 1'b0; force_pi_code <= '0;
      for (int s = 0; s < N_SL; s++) th_force[s] <= TH_BITS'(TH_ZERO);
    end else begin
      restart    <= wr_r && addr_r == 6'h00 && wdata_r[15];
      prbs_clear <= wr_r && addr_r == 6'h05;
      if (wr_r) begin
        if (addr_r == 6'h00) begin
          train_en <= wdata_r[0]; cdr_en <= wdata_r[1]; track_en <= wdata_r[2];
          prbs_en <= wdata_r[3]; odd_lead <= wdata_r[4]; force_pi <= wdata_r[6];
          force_th <= wdata_r[7]; boost <= wdata_r[9:8];
        end
        if (addr_r == 6'h04) force_pi_code <= wdata_r[PI_BITS-1:0];
        for (int s = 0; s < N_SL; s++)
          if (addr_r == 6'h10 + 6'(s)) th_force[s] <= wdata_r[TH_BITS-1:0];
      end
    end
  end

  always_comb for (int s = 0; s < N_SL; s++) force_th_flat[TH_BITS*s +: TH_BITS] = th_force[s];

  logic [15:0] rd;
  always_comb begin
    rd = '0;
    case (addr_r)
      6'h00: rd = {6'd0, boost, force_th, force_pi, 1'b0, odd_lead, prbs_en, track_en, cdr_en, train_en};
      6'h01: rd = status;
      6'h02: rd = {2'd0, pi_edge, 2'd0, pi_data};
      6'h03: rd = freq16;
      6'h04: rd = {10'd0, force_pi_code};
      6'h05: rd = prbs_errors[15:0];
      6'h06: rd = prbs_errors[31:16];
      6'h07: rd = prbs_words[15:0];
      6'h08: rd = prbs_words[31:16];
      6'h09: rd = lvl_flat[15:0];
      6'h0a: rd = lvl_flat[31:16];
      6'h0b: rd = train_words;
      default: begin
        for (int s = 0; s < N_SL; s++) begin
          if (addr_r == 6'h10 + 6'(s)) rd = {9'd0, th_force[s]};
          if (addr_r == 6'h20 + 6'(s)) rd = {1'b0, zero_flat[TH_BITS*s +: TH_BITS], 1'b0, th_flat[TH_BITS*s +: TH_BITS]};
        end
      end
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reg_rdata <= '0;
    else        reg_rdata <= rd;
  end
endmodule
