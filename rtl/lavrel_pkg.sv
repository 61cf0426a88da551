// lavrel_pkg: constants of the Lavrel receive slice's logic (lavrel_logic), with their units and ranges.
// Conventions (streams, symbols, PAM4 levels and Gray bits, PRBS7, PI codes) are those of the
// project's block list; timing is that of its interface page. Every size below gives its reason.
`default_nettype none

package lavrel_pkg;

  // ---- The slice's word on ckw (312.5 MHz, 3.2 ns, 32 UI) ----
  localparam int STREAMS = 7;            // even msb, even lsb, odd msb, odd lsb, even edge, odd edge, error
  localparam int SB      = 16;           // bits of each stream in one 312.5 MHz word (1:16 in the slice)
  localparam int Q_BITS  = STREAMS * SB; // 112: q[16 s + j] is bit j (0 the oldest) of stream s
  localparam int SYMS    = 2 * SB;       // 32 PAM4 symbols a 312.5 MHz word (even j = symbol 2j, odd j = 2j+1)
  localparam int S_EM = 0, S_EL = 1, S_OM = 2, S_OL = 3, S_EE = 4, S_OE = 5, S_ER = 6;  // stream numbers

  // ---- The 156.25 MHz word of the last 1:2 ----
  localparam int W_SYMS = 2 * SYMS;      // 64 symbols: data 128 bits, edge 64 bits, err 32 bits

  // ---- Phase interpolators ----
  localparam int PI_BITS     = 6;        // code 0..63
  localparam int PI_CODES    = 64;       // codes per 5 GHz period: 3.125 ps (1/32 UI) a code
  localparam int EDGE_OFFSET = 16;       // edge PI code = data code + 16: half a UI (50 ps) later

  // ---- Threshold DACs: 7 bits, offset binary, 64 = zero, about 4.1 to 4.7 mV a code ----
  localparam int TH_BITS = 7;
  localparam int TH_ZERO = 64;           // code of a zero threshold (before offset)
  localparam int TH_MAX  = 127;          // about +260 mV at the slicer input; code 0 about -260 mV
                                         // (the error slicer's tdac has a fixed offset of +26 codes,
                                         // spice/lavrel_rx.py: its zero lies near code 38, its range
                                         // about -38 to +63 codes about it; e2 and o2 +24, e0 and o0
                                         // -24; the walk finds each zero)
  localparam int N_SL    = 9;            // slicers, in this order everywhere:
  localparam int SL_E0 = 0, SL_E1 = 1, SL_E2 = 2, SL_EE = 3, SL_ER = 4,
                 SL_O0 = 5, SL_O1 = 6, SL_O2 = 7, SL_OE = 8;

  // ---- Clock recovery: proportional-plus-integral filter with a fractional phase accumulator ----
  // acc holds the data PI phase in codes with ACC_FRAC fraction bits; its integer part mod 64 is the code.
  localparam int ACC_FRAC = 10;          // fraction bits: K_I down to 1/1024 code
  localparam int ACC_BITS = PI_BITS + ACC_FRAC;  // 16; wraps modulo 64 codes (one 5 GHz period)
  // K_P: 1/4 code (0.78 ps) a word: slew S = K_P x 3.125 ps / 3.2 ns = 2.44e6 UI/s, so that
  //   TM + 2 S / omega reaches about 1 UIpp at 1 MHz (budget/budget.py shows the sizing).
  localparam int KP = 256;               // in 2^-10 code: 0.25 code a word
  // K_I: 1/128 code a word a word; K_P / K_I = 32 (at least 16: a weak integral path, no ringing).
  //   +-200 ppm is 0.205 code a word, which the integral register reaches in about 26 words. The
  //   integral path also follows the slope of 1 MHz jitter: with 1/256 (K_P / K_I = 64) the logic on
  //   the model at typ held 0.8 to 0.9 UIpp at 1 MHz, with 1/128 1.0 to 1.1, with 1/64 (the bound, 16)
  //   1.1 at +200 ppm but 0.7 at -200 ppm (the frequency register's own wander).
  localparam int KI = 8;                 // in 2^-10 code
  // Loop latency inside the logic: ckw cycles from the edge that captures q to the PI pins (capture,
  // early/late register, half counts, counts, vote register, acc, PI pin registers: the capture edge
  // and six more). The budget adds the slice's own.
  localparam int CDR_LOGIC_LATENCY = 6;
  localparam int F_BITS = 13;            // frequency register, signed, 2^-10 code a word
  localparam int F_MAX  = 1024;          // saturates at +-1 code a word (+-977 ppm)
  // The data PI code steps at most this many codes a word: |K_P v + f| <= K_P + F_MAX = 1.25 codes,
  // and with acc's fraction the integer part moves by at most its ceiling (2). Checked at the pins
  // (lavrel_logic, a_pi_step).
  localparam int PI_STEP_MAX = (KP + F_MAX + (1 << ACC_FRAC) - 1) >> ACC_FRAC;   // codes a word

  // ---- Lock detector: the vote balances once phase and frequency are caught ----
  localparam int LOCK_WIN        = 128;  // words a window (410 ns, about 1000 symmetric transitions)
  localparam int LOCK_BAL        = 32;   // |sum of votes| over a window at most this (slewing gives ~128)
  localparam int LOCK_MIN_ACTIVE = 64;   // words of a window with a vote (each word has ~8 transitions)
  localparam int LOCK_WINDOWS    = 2;    // consecutive passing windows that declare lock

  // ---- Offset calibration (input quiet): each slicer's DAC walked to its own toggle point ----
  // A threshold register change reaches a captured word after the output register, the slice's
  // latency (sampling, 1:16 demultiplexing and the word register, up to 4 words assumed) and the
  // capture register: 6 words. An engine's step reaches its code 3 cycles after the interval's last
  // word (its pipeline), so its blank is 9 words.
  localparam int TH_LATENCY_WORDS = 6;
  // The slice's part of it: a pin change at edge c shows in every decision of the q word taken at edge
  // c + TH_SLICE_WORDS (and may show in part in the words before). Checked at the pins (lavrel_logic,
  // a_cal_th_still, a_roam_th_still).
  localparam int TH_SLICE_WORDS = 4;     // words
  localparam int CAL_WALK_LATENCY = 3;
  localparam int CAL_STEP_WORDS   = 11;  // one walk step each 11 words: 9 blank, then 2 measured
  localparam int CAL_BLANK        = TH_LATENCY_WORDS + CAL_WALK_LATENCY;
  localparam int CAL_AVG_TICKS    = 32;  // steps averaged after the walk (the reason: lavrel_offset_walk)
  localparam int CAL_AVG_SHIFT    = 5;   // log2(CAL_AVG_TICKS)
  localparam int CAL_TIMEOUT      = 1024;  // words a walk may take: 93 steps, more than the 64-code
                                           // half range from TH_ZERO to either end
  localparam int CAL_HOLD_CODE    = TH_MAX;  // the partner of an observed outer slicer (lsb = t0 xor t2)
                                              // sits at +260 mV, deciding 0 on a quiet input

  // ---- Signal detect: the error slicer at a small positive threshold sees the far end start ----
  localparam int SD_TH     = 6;          // codes above the error slicer's zero (about 26 mV)
  localparam int SD_WIN    = 64;         // words a window (1024 even symbols)
  localparam int SD_MIN    = 128;        // ones in a window (1/8; data give about 1/2, a quiet line 0)
  // WAIT waits for the far end as long as it takes (it may start at any time after tx_ready); after
  // WAIT_TIMEOUT words with no signal, flag_lock and STATUS[15] rise to tell the host, and WAIT goes
  // on. LOCK has its own time-out, counted from entering LOCK.
  localparam int WAIT_TIMEOUT = 4096;    // words in WAIT before 'no signal yet' (13.1 us; the limit that
                                         // WAIT and LOCK shared before)
  localparam int LOCK_TIMEOUT = 4096;    // words from entering LOCK to lock (13.1 us; lock needs at
                                         // least LOCK_WINDOWS windows of LOCK_WIN, 256 words)

  // ---- Threshold adaptation: the roaming error slicer estimates the levels ----
  // Level estimates are in codes relative to the error slicer's zero code; index 0..3 = -3, -1, +1, +3.
  localparam int LV_BITS    = 8;         // signed, -128..127
  localparam int LV_NOM_IN  = 24;        // nominal inner level: +-107 mV (outer +-320 mV at the best boost)
  localparam int TH_NOM_OUT = 48;        // nominal outer data thresholds: +-213 mV (2/3 of the outer level)
  localparam int ROAM_BLANK = TH_LATENCY_WORDS;  // words left out after the error slicer moves
  localparam int ROAM_MEAS  = 4;         // words measured a dwell (64 even symbols)
  localparam int ROAM_DWELL = ROAM_BLANK + ROAM_MEAS;  // 10 words; one step of one level a dwell
  localparam int ROAM_SETTLE = 2;        // words a dwell waits after init, seed_outer or a pause: new
                                         // estimates reach er's code two registers later (asum, clamp)
                                         // than a change of the level measured
  // Decision-directed estimates (LV_DD) measure with er in a cycle of four visits of a level:
  // LV_DITHER codes above the estimate, at it, LV_DITHER below, at it. A level's samples form clusters
  // (the previous symbol's ISI: four clusters about 10 codes apart at typ on the model, with a gap of 5
  // to 7 codes at the median). A sign-sign walk on the median alone finds no slope in that gap and
  // wandered across it (thresholds 30 to 44 mV peak to peak in traffic); the dithered visits balance
  // where F(est + D) + F(est - D) = 1 (F the level's distribution), which for a distribution symmetric
  // about its centre is that centre, and reach the clusters on both sides of the gap (D above half the
  // gap). The undithered visits keep the median's slope where a level's spread is narrower than the
  // dither (a line without ISI), where the dithered visits alone would leave a dead zone of +-D.
  localparam int LV_DITHER = 4;          // codes (about 17 mV)
  localparam int TH_FRAC_BITS = 3;       // data thresholds carry 3 fraction bits: traffic steps of 1/8 code
  localparam int ADAPT_MIN_REV = 3;      // reversals of a level's estimate that show it has settled
  // Outer spacing used where an outer level lies beyond the error slicer's range: 61/64 of the inner
  // spacing. The front end compresses the outer levels: the model's front end (from the transistor
  // front end's transient at typ, tests/cases/model_typ) gives outer spacings of 94 to 97 % of the
  // inner at the best boost; a linear front end would leave the outer thresholds 5 % of half the inner
  // spacing inside their midpoints (about 6 mV).
  localparam int OUTER_SPACING_64 = 61;
  localparam int MIN_LEVEL_SPACING = 12; // codes between the -1 and +1 estimates (about 53 mV): a
                                         // smaller swing leaves the eyes below what the slicers resolve
  localparam int ADAPT_TIMEOUT = 4096;   // words of adaptation (13.1 us)
  // REFINE ends with this many words of fine threshold steps (1/8 code a dwell, as in traffic): in
  // whole-code steps the thresholds follow the estimates' dither (outer thresholds 5 codes from
  // their settled mean at the end of REFINE on the model at typ, which then took about 3 us of
  // traffic to settle); 1024 words (3.3 us, 102 dwells) let them settle before trained.
  localparam int REFINE_FINE_WORDS = 1024;
  // In traffic a threshold takes its 1/8-code step at every 8th update only (1/64 code a dwell on
  // average): the level estimates dither by a code or two over a few visits, and a threshold that
  // steps 1/8 code a dwell (one code in two visits of a level) followed that dither (outer thresholds
  // 26 to 30 mV peak to peak on the model at typ). 1/64 code a dwell still follows 480 codes a ms.
  localparam int TH_SLOW_DIV = 8;

  // ---- CTLE ----
  localparam int BOOST_DEFAULT = 2;      // from the budget: peaking 8.1 dB at typ against the
                                         // channel's 7 dB at 5 GHz (budget/budget.py)

  // ---- Sequencer states (status register and pins) ----
  // Calibration runs in three phases, three engines each (e0 o0 e1 | e2 o2 o1 | ee oe er): e0 and e2
  // (o0 and o2) are seen only through lsb = t0 xor t2, so each is walked while its partner is held.
  localparam logic [3:0] ST_IDLE = 4'd0, ST_CAL_1 = 4'd1, ST_AVG_1 = 4'd2, ST_CAL_2 = 4'd3,
                         ST_AVG_2 = 4'd4, ST_CAL_3 = 4'd5, ST_AVG_3 = 4'd6, ST_WAIT = 4'd7,
                         ST_LOCK = 4'd8, ST_ADAPT = 4'd9, ST_REFINE = 4'd10, ST_TRAFFIC = 4'd11,
                         ST_FAIL = 4'd15;
  localparam int ADAPT_MIN_WORDS = 8 * ROAM_DWELL;  // least words of ADAPT and REFINE: two visits of
                                                    // each of four levels, so that no stale flag ends them
  localparam int CAL_ENGINES = 3;

  // ---- Level loop modes ----
  localparam logic [1:0] LV_HOLD = 2'd0, LV_SIGDET = 2'd1, LV_BLIND = 2'd2, LV_DD = 2'd3;

  // ---- Population counts as balanced trees (a serial chain of adds would be 16 to 64 adders deep) ----
  function automatic logic [2:0] popcount4(input logic [3:0] x);
    popcount4 = ({2'b00, x[0]} + {2'b00, x[1]}) + ({2'b00, x[2]} + {2'b00, x[3]});
  endfunction
  function automatic logic [4:0] popcount16(input logic [15:0] x);
    popcount16 = ({2'b00, popcount4(x[3:0])} + {2'b00, popcount4(x[7:4])}) +
                 ({2'b00, popcount4(x[11:8])} + {2'b00, popcount4(x[15:12])});
  endfunction
  function automatic logic [5:0] popcount32(input logic [31:0] x);
    popcount32 = {1'b0, popcount16(x[15:0])} + {1'b0, popcount16(x[31:16])};
  endfunction
  function automatic logic [6:0] popcount64(input logic [63:0] x);
    popcount64 = {1'b0, popcount32(x[31:0])} + {1'b0, popcount32(x[63:32])};
  endfunction

  // ---- Supervision in traffic: loss of signal (LOS) and loss of lock (LOL); either retrains ----
  // LOS (lavrel_los): the outer decisions (lsb = 0) of the even and odd lsb streams, 32 a word, over
  // windows of LOS_WIN words. A quiet line lies between the outer thresholds: 0 outer decisions; PRBS7
  // gives 63 outer symbols of 127, scrambled data about half.
  localparam int LOS_WIN  = 256;         // words a window (819 ns, 8192 decisions); a power of two
  localparam int LOS_LOW  = 512;         // a window with fewer outer decisions is low (1/16; data give
                                         // about 4096); a multiple of 64
  localparam int LOS_HIGH = 1024;        // a window with at least this many is high (1/8); between the
                                         // two, neither (the hysteresis); a multiple of 64
  localparam int LOS_SET_WINDOWS = 2;    // low windows in a row that assert LOS (1.64 to 2.46 us after
                                         // the line falls quiet)
  localparam int LOS_CLR_WINDOWS = 2;    // high windows in a row that deassert it
  // LOL (lavrel_lol), 1: with the PRBS checker running (CTRL.prbs_en), the checker unlocked for
  // LOL_PRBS_WORDS words in a row, once traffic has run LOL_GRACE_WORDS (the checker locks on clean PRBS7
  // within about 10 words; a bit error does not unlock it).
  localparam int LOL_GRACE_WORDS = 256;  // words (819 ns)
  localparam int LOL_PRBS_WORDS  = 1024; // words (3.28 us): longer than LOS's detection (at most 772
                                         // words), so that a line fallen quiet is reported as LOS
  // LOL, 2 (either mode; the only one with prbs_en low): the clock recovery's activity over windows of
  // LOL_WIN words; a window fails with fewer than LOL_MIN_ACTIVE voting words (PRBS7 in traffic voted
  // in 96 to 98 % of the words in tb/logic's bench, a constant level votes in none) or with the
  // frequency register at +-F_MAX throughout. Not the vote balance: under 1 MHz jitter the loop slews
  // legitimately.
  localparam int LOL_WIN        = 512;   // words a window (1.64 us); a power of two
  localparam int LOL_MIN_ACTIVE = 64;    // voting words a window at least (1/8)
  localparam int LOL_WINDOWS    = 2;     // failing windows in a row that assert LOL (3.1 to 4.9 us after
                                         // the loss: later than LOS, at most 2.5 us)
  localparam int LINK_EV_BITS   = 8;     // LOS and LOL event counters (EVENTS), saturating at 255

  // ---- PRBS7 checker ----
  localparam int PRBS_LOSS = 16;         // mismatches in a 64-bit word that drop the checker's lock

endpackage
