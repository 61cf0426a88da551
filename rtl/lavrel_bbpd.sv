// lavrel_bbpd: half-rate Alexander (bang-bang) phase detector with a majority vote per 312.5 MHz word.
// Symbols of a word in time order: k = 2j is even bit j, k = 2j+1 odd bit j; edge sample g[k] lies
// between symbols k and k+1 (even edge j after even j, odd edge j after odd j), and the previous word's
// last symbol and edge close the chain, so every word gives 32 decisions.
// Only transitions symmetric about zero are used (-3 <-> +3 and -1 <-> +1): their crossing lies at the
// zero threshold of the edge slicers and half way between the symbols. In Gray bits these are exactly
// the pairs whose msb differs and whose lsb is equal.
// Early: the edge sample equals the older symbol's sign (it was taken before the crossing): the clock
// must move later, so the vote is up (the PI code rises; a higher code lags). Late: it equals the newer
// symbol's sign: down. The vote is the sign of (early - late) over the word; a tie (or no symmetric
// transition) gives no vote.
// Latency: four ckw cycles, streams to vote (counts of groups of four, half counts, counts, vote):
// no register stage counts more than 16 bits or adds more than two small numbers (timing at the
// kit's slow corner).
// up and dn are exclusive by construction (n_e > n_l, n_l > n_e), and so are early and late of one
// transition (ma != mb): no assertion checks either.
`default_nettype none

module lavrel_bbpd import lavrel_pkg::*; (
  input  logic          clk,
  input  logic          rst_n,
  input  logic [SB-1:0] em, el, om, ol,  // data: even and odd msb, lsb
  input  logic [SB-1:0] ee, oe,          // edge samples after even j and after odd j
  output logic          up,              // majority early: raise the code
  output logic          dn               // majority late: lower the code
);
  logic [SYMS-1:0] m, l, g;
  logic            m_p, l_p, g_p;        // last symbol and edge of the previous word
  logic [SYMS-1:0] early, late;
  logic [2:0]      eg_r [8], lg_r [8];   // early and late counts of each group of four edges (stage 1)

  always_comb begin
    for (int j = 0; j < SB; j++) begin
      m[2*j] = em[j];  m[2*j+1] = om[j];
      l[2*j] = el[j];  l[2*j+1] = ol[j];
      g[2*j] = ee[j];  g[2*j+1] = oe[j];
    end
  end

  always_comb begin
    for (int k = 0; k < SYMS; k++) begin
      logic ma, la, ga, mb, lb, sym;
      ma = (k == 0) ? m_p : m[(k + SYMS - 1) % SYMS];
      la = (k == 0) ? l_p : l[(k + SYMS - 1) % SYMS];
      ga = (k == 0) ? g_p : g[(k + SYMS - 1) % SYMS];
      mb = m[k];
      lb = l[k];
      sym = (ma != mb) && (la == lb);
      early[k] = sym && (ga == ma);
      late[k]  = sym && (ga == mb);
    end
  end

  logic [4:0] e_lo, e_hi, l_lo, l_hi;    // registered counts of each half word's early and late ones
  logic [5:0] n_e, n_l;                  // registered counts of the word's early and late transitions

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      m_p <= 1'b0; l_p <= 1'b0; g_p <= 1'b0;
      for (int gi = 0; gi < 8; gi++) begin eg_r[gi] <= '0; lg_r[gi] <= '0; end
      n_e <= '0; n_l <= '0;
      e_lo <= '0; e_hi <= '0; l_lo <= '0; l_hi <= '0;
      up <= 1'b0; dn <= 1'b0;
    end else begin
      m_p <= m[SYMS-1]; l_p <= l[SYMS-1]; g_p <= g[SYMS-1];
      for (int gi = 0; gi < 8; gi++) begin
        eg_r[gi] <= popcount4(early[4*gi +: 4]);
        lg_r[gi] <= popcount4(late[4*gi +: 4]);
      end
      e_lo    <= ({2'b00, eg_r[0]} + {2'b00, eg_r[1]}) + ({2'b00, eg_r[2]} + {2'b00, eg_r[3]});
      e_hi    <= ({2'b00, eg_r[4]} + {2'b00, eg_r[5]}) + ({2'b00, eg_r[6]} + {2'b00, eg_r[7]});
      l_lo    <= ({2'b00, lg_r[0]} + {2'b00, lg_r[1]}) + ({2'b00, lg_r[2]} + {2'b00, lg_r[3]});
      l_hi    <= ({2'b00, lg_r[4]} + {2'b00, lg_r[5]}) + ({2'b00, lg_r[6]} + {2'b00, lg_r[7]});
      n_e     <= {1'b0, e_lo} + {1'b0, e_hi};
      n_l     <= {1'b0, l_lo} + {1'b0, l_hi};
      up      <= (n_e > n_l);
      dn      <= (n_l > n_e);
    end
  end

endmodule
