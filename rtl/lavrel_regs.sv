// lavrel_regs: the register port of lavrel_logic. Synchronous, on ckw. The port's inputs are taken into
// registers first (the host's timing): a write presented on the rising edge where reg_wr is high
// reaches its register on the next edge; reg_rdata gives, two cycles after an address is presented,
// the register at that address. Reads have no side effect but one: each cycle that the registered
// address is ERR_LO (0x05) takes a snapshot of both PRBS counters (errors and words, 64 bits, in one
// edge); ERR_LO returns errors[15:0] as that edge takes them, ERR_HI, WORDS_LO and WORDS_HI return the
// snapshot, so the four reads in that order give one consistent reading (the checker's outputs are
// aligned: no carry is in flight between their parts). A write to 0x05, or a restart, clears the
// counters and the snapshot. Unused addresses read 0.
// The map (16-bit registers; docs/logic.md has the same table):
//   0x00 CTRL     rw  [0] train_en (1)  [1] cdr_en (1)  [2] track_en (1)  [3] prbs_en (1)
//                     [4] odd_lead (0)  [6] force_pi (0)  [7] force_th (0)  [9:8] boost (BOOST_DEFAULT)
//                     [15] restart: writing 1 restarts training (reads 0); a write with bit 15
//                     set changes no other bit of CTRL
//   0x01 STATUS   ro  [3:0] state  [4] tx_ready  [5] locked  [6] trained  [7] flag_cal  [8] flag_lock
//                     [9] flag_adapt  [10] prbs_locked  [11] sat of level -3  [12] sat of level +3
//                     [13] signal detected  [14] a calibration engine stuck at a range end (held
//                     through FAIL until restart)  [15] from lavrel_logic's status input
//   0x02 PI       ro  [5:0] data PI code  [13:8] edge PI code
//   0x03 FREQ     ro  frequency register, signed, 2^-10 code a word (1 = 0.95 ppm), sign-extended
//   0x04 FORCE_PI rw  [5:0] the data PI code while force_pi (0)
//   0x05 ERR_LO   ro  PRBS errors [15:0], and takes the snapshot; a write to 0x05 clears errors and words
//   0x06 ERR_HI   ro  the snapshot's PRBS errors [31:16]
//   0x07 WORDS_LO ro  the snapshot's 64-bit words compared while locked [15:0]
//   0x08 WORDS_HI ro  the snapshot's words [31:16]
//   0x09 LEVEL_LO ro  [7:0] level -3, [15:8] level -1 (signed codes above the error slicer's zero)
//   0x0A LEVEL_HI ro  [7:0] level +1, [15:8] level +3
//   0x0B TRAIN    ro  words from the start of training to traffic (saturates at 65535)
//   0x0C LINK     ro  link_status (the supervision's: [0] LOS detector's present state [1] flag_los
//                     [2] flag_lol [3] LOL detector's present state [15:8] 0); any write to 0x0C or
//                     0x0D pulses link_clear (one cycle), which clears the flags and counters
//   0x0D EVENTS   ro  link_events ([7:0] LOS events in traffic [15:8] LOL events in traffic)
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
  output logic                    link_clear,    // one cycle: a write to LINK or EVENTS
  output logic [PI_BITS-1:0]      force_pi_code,
  output logic [N_SL*TH_BITS-1:0] force_th_flat,
  // status
  input  logic [15:0]             status,
  input  logic [PI_BITS-1:0]      pi_data, pi_edge,
  input  logic [15:0]             freq16,
  input  logic [31:0]             prbs_errors, prbs_words,
  input  logic [4*LV_BITS-1:0]    lvl_flat,
  input  logic [15:0]             train_words,
  input  logic [15:0]             link_status, link_events,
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
      restart <= 1'b0; prbs_clear <= 1'b0; link_clear <= 1'b0; force_pi_code <= '0;
      for (int s = 0; s < N_SL; s++) th_force[s] <= TH_BITS'(TH_ZERO);
    end else begin
      restart    <= wr_r && addr_r == 6'h00 && wdata_r[15];
      prbs_clear <= wr_r && addr_r == 6'h05;
      link_clear <= wr_r && (addr_r == 6'h0c || addr_r == 6'h0d);
      if (wr_r) begin
        if (addr_r == 6'h00 && !wdata_r[15]) begin      // a restart write leaves the rest of CTRL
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

  // the PRBS counters' snapshot (ERR_LO's read takes it; the counters' own clear zeroes it)
  logic [15:0] snap_err_hi;
  logic [31:0] snap_words;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      snap_err_hi <= '0; snap_words <= '0;
    end else if (prbs_clear || restart) begin
      snap_err_hi <= '0; snap_words <= '0;
    end else if (addr_r == 6'h05) begin
      snap_err_hi <= prbs_errors[31:16]; snap_words <= prbs_words;
    end
  end

  // The read multiplexer selects by a one-hot decode of the address, registered with addr_r (the same
  // address, the same edge), so that no address decode lies between a register and reg_rdata: the
  // flow's setup at slow on the split calibration sum (a commit of branch stress no longer in the
  // repository; docs/failures.md, section 'The flow on the split calibration sum: setup at slow at the
  // register read') missed by 0.114 ns on addr_r through the decode and the multiplexer.
  localparam int N_LO = 14;                  // 0x00 .. 0x0d
  logic [N_LO-1:0] sel_lo;
  logic [N_SL-1:0] sel_tf, sel_zt;           // 0x10 + s, 0x20 + s
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sel_lo <= N_LO'(1); sel_tf <= '0; sel_zt <= '0;     // address 0, as addr_r
    end else begin
      for (int k = 0; k < N_LO; k++) sel_lo[k] <= (reg_addr == 6'(k));
      for (int k = 0; k < N_SL; k++) begin
        sel_tf[k] <= (reg_addr == 6'h10 + 6'(k));
        sel_zt[k] <= (reg_addr == 6'h20 + 6'(k));
      end
    end
  end

  logic [15:0] rd;
  logic [15:0] src_lo [N_LO];
  always_comb begin
    src_lo[0]  = {6'd0, boost, force_th, force_pi, 1'b0, odd_lead, prbs_en, track_en, cdr_en, train_en};
    src_lo[1]  = status;
    src_lo[2]  = {2'd0, pi_edge, 2'd0, pi_data};
    src_lo[3]  = freq16;
    src_lo[4]  = {10'd0, force_pi_code};
    src_lo[5]  = prbs_errors[15:0];
    src_lo[6]  = snap_err_hi;
    src_lo[7]  = snap_words[15:0];
    src_lo[8]  = snap_words[31:16];
    src_lo[9]  = lvl_flat[15:0];
    src_lo[10] = lvl_flat[31:16];
    src_lo[11] = train_words;
    src_lo[12] = link_status;
    src_lo[13] = link_events;
    rd = '0;
    for (int k = 0; k < N_LO; k++) rd = rd | ({16{sel_lo[k]}} & src_lo[k]);
    for (int k = 0; k < N_SL; k++) begin
      rd = rd | ({16{sel_tf[k]}} & {9'd0, th_force[k]});
      rd = rd | ({16{sel_zt[k]}} & {1'b0, zero_flat[TH_BITS*k +: TH_BITS], 1'b0, th_flat[TH_BITS*k +: TH_BITS]});
    end
  end

`ifndef SYNTHESIS
  // the selects are the decode of addr_r: at most one high, and none for an unused address
  always @(posedge clk) if (rst_n) begin
    a_sel_onehot: assert ($onehot0({sel_lo, sel_tf, sel_zt}))
      else $error("lavrel_regs: more than one read select high");
    a_sel_addr: assert ((addr_r < 6'(N_LO)) == (|sel_lo))
      else $error("lavrel_regs: read select and registered address disagree");
  end
`endif

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reg_rdata <= '0;
    else        reg_rdata <= rd;
  end
endmodule
