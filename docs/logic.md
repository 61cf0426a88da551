# Lavrel receive slice: the logic (`lavrel_logic`)

The logic that completes the slice's word, recovers the clock and trains the thresholds. Synthesisable
SystemVerilog in `rtl/` (one module a file; constants with their units and reasons in
`rtl/lavrel_pkg.sv`). One clock, `ckw` (312.5 MHz, the slice's word clock); every output is a register
output. The conventions (streams, symbol order, PAM4 levels and Gray bits, PRBS7, PI codes) are those of
the project's block list (`docs/blocks.md`); timing is that of the interface page (`docs/interfaces.md`).

Files: `rtl/lavrel_logic.sv` (top) and `lavrel_pkg`, `lavrel_rstsync`, `lavrel_capture`, `lavrel_bbpd`,
`lavrel_loopfilter`, `lavrel_pi_rom`, `lavrel_lockdet`, `lavrel_sigdet`, `lavrel_offset_walk`,
`lavrel_level_loop`, `lavrel_th_ctrl`, `lavrel_seq`, `lavrel_prbs7_step`, `lavrel_prbs7_gen`,
`lavrel_prbs7_chk`, `lavrel_word12`, `lavrel_los`, `lavrel_lol`, `lavrel_regs`. Compile the package first:
`iverilog -g2012 rtl/lavrel_pkg.sv $(ls rtl/*.sv | grep -v pkg) ...` or the same list to Verilator.

## Ports

| port | dir | width | what |
|---|---|---|---|
| `ckw` | in | 1 | the slice's 312.5 MHz word clock; everything is on its rising edge |
| `rst_n` | in | 1 | reset, active low: asserts asynchronously, released on the second `ckw` edge after it rises |
| `q` | in | 112 | the slice's word, taken on the rising `ckw` edge (the slice changes it about 0.3 ns after `ckw` rises and holds it for the word): `q[16 s + j]` is bit j (0 the oldest) of stream s |
| `boost` | out | 2 | CTLE boost (pins `boost1 boost0`), from register CTRL (reset: 2) |
| `dsi dsq dwi dwq` | out | 1, 1, 6, 6 | data PI code pins, decoded from `tables/pi_codes.hex` (`$readmemh`) |
| `esi esq ewi ewq` | out | 1, 1, 6, 6 | edge PI code pins: the table's row for data code + 16 (mod 64) |
| `th_e0 th_e1 th_e2 th_ee th_er th_o0 th_o1 th_o2 th_oe` | out | 7 each | threshold codes (pins `th<s>_0..6`), offset binary, 64 = zero |
| `word_data` | out | 128 | the 156.25 MHz word: `word_data[2k+1:2k]` = {msb, lsb} of symbol k, k = 0 the oldest of 64 |
| `word_edge` | out | 64 | `word_edge[k]` lies between symbols k and k+1 |
| `word_err` | out | 32 | `word_err[m]` is the error slicer on symbol 2m |
| `word_valid` | out | 1 | high in the first `ckw` cycle of each new 64-symbol word; the word holds for two cycles |
| `prbs_gen` | out | 64 | PRBS7 generator, 64 bits a `ckw` cycle (bit 2k the msb of symbol k, bit 0 the oldest), from all ones while CTRL.prbs_en |
| `state` | out | 4 | sequencer state (table below) |
| `tx_ready` | out | 1 | the handshake: high once offset calibration is done: the far end may send |
| `locked` | out | 1 | the clock recovery's lock detector |
| `trained` | out | 1 | in traffic (training complete) |
| `flag_cal flag_lock flag_adapt` | out | 1 each | time-out flags (sticky until restart; flag_lock raised in WAIT clears when signal is seen) |
| `prbs_locked` | out | 1 | the PRBS7 checker is aligned and checking |
| `link_lost` | out | 1 | a loss of signal or of lock in traffic (flag_los or flag_lol, below): 0 after reset, cleared by a restart, train_en low or a write to LINK |
| `reg_addr reg_wr reg_wdata` | in | 6, 1, 16 | register port, taken into port registers on each `ckw` edge: a write presented on the edge where `reg_wr` is high reaches its register on the next edge |
| `reg_rdata` | out | 16 | the register at `reg_addr`, two cycles later (the address is registered) |

The names `word_*` replace the block list's `data edge err` because `edge` is a keyword of Verilog.
Parameter `PI_TABLE` (default `"tables/pi_codes.hex"`) is the table's path as the simulator sees it:
run from the project's root, or pass the path.

Stream numbering of `q` (block list): s = 0 even msb, 1 even lsb, 2 odd msb, 3 odd lsb, 4 even edge,
5 odd edge, 6 even error. Within a 312.5 MHz word the logic takes even bit j as symbol 2j and odd bit j
as symbol 2j+1; even edge j lies between them and odd edge j between symbol 2j+1 and 2j+2. If the slice
delivers odd bit j before even bit j, set CTRL.odd_lead: the even streams are then delayed by one bit.
A common shift of all seven streams (the dividers' start states) needs nothing.

## Register map (16-bit registers)

| addr | name | access | bits |
|---|---|---|---|
| 0x00 | CTRL | rw | [0] train_en (1) [1] cdr_en (1) [2] track_en (1: the threshold loop stays on in traffic) [3] prbs_en (1) [4] odd_lead (0) [6] force_pi (0) [7] force_th (0) [9:8] boost (2) [15] restart: write 1 to restart training (reads 0); a write with bit 15 set restarts and leaves every other bit of CTRL as it was |
| 0x01 | STATUS | ro | [3:0] state [4] tx_ready [5] locked [6] trained [7] flag_cal [8] flag_lock [9] flag_adapt [10] prbs_locked [11] level -3 out of range [12] level +3 out of range [13] signal detected [14] a calibration engine stuck at a range end: live while a phase is walked, held through FAIL (the walk's time-out), cleared by a restart or train_en low [15] no signal yet (WAIT_TIMEOUT passed in WAIT; clears when signal is seen) |
| 0x02 | PI | ro | [5:0] data PI code [13:8] edge PI code |
| 0x03 | FREQ | ro | the loop's frequency register, signed, in 2^-10 code a word (1 = 0.95 ppm) |
| 0x04 | FORCE_PI | rw | [5:0] data PI code used while CTRL.force_pi (0) |
| 0x05 | ERR_LO | ro | PRBS errors [15:0]; reading it takes a snapshot of both counters (errors and words, 64 bits, in one edge); any write to 0x05 clears the error and word counters and the snapshot |
| 0x06 | ERR_HI | ro | the snapshot's PRBS errors [31:16] |
| 0x07 | WORDS_LO | ro | the snapshot's 64-bit words compared while the checker is locked [15:0] |
| 0x08 | WORDS_HI | ro | the snapshot's words [31:16] |
| 0x09 | LEVEL_LO | ro | [7:0] level -3, [15:8] level -1 (signed codes above the error slicer's zero) |
| 0x0A | LEVEL_HI | ro | [7:0] level +1, [15:8] level +3 |
| 0x0B | TRAIN | ro | words from the start of training to traffic (saturates at 65535; x 3.2 ns); a retrain starts it again |
| 0x0C | LINK | ro | [0] LOS detector's present state [1] flag_los [2] flag_lol [3] LOL detector's present state [15:4] 0; any write to 0x0C or 0x0D clears the flags and the EVENTS counters (`link_clear`, one cycle) |
| 0x0D | EVENTS | ro | [7:0] LOS events in traffic [15:8] LOL events in traffic (each saturates at 255); cleared with LINK |
| 0x10 + s | TH_FORCE[s] | rw | [6:0] code of slicer s while CTRL.force_th (64) |
| 0x20 + s | TH[s] | ro | [6:0] code applied to slicer s, [14:8] its calibrated zero code |

Slicer index s: 0 e0, 1 e1, 2 e2, 3 ee, 4 er, 5 o0, 6 o1, 7 o2, 8 oe. Reset values in parentheses.
LINK and EVENTS: `lavrel_logic` makes their contents (the wires `link_status` and `link_events`) and
takes their clear as a one-cycle `link_clear`; until the register port (`lavrel_regs`) maps 0x0C and
0x0D, `link_clear` is held low and both addresses read 0 (the state is visible at `link_lost` and in
simulation).
Writing CTRL with train_en = 0 holds the sequencer in IDLE; writing it back to 1 (or restart) starts
training again from offset calibration. The PRBS checker runs in traffic while prbs_en.
Reading the counters: read ERR_LO, ERR_HI, WORDS_LO, WORDS_HI in that order; the snapshot makes the four
halves one edge's reading of both counters, exact (the checker's outputs carry no carry in flight, below),
however far apart the reads are, while the counters go on counting. A reading of 0x06 to 0x08 without a
new read of ERR_LO returns the last snapshot again.

## PRBS7 checker (`lavrel_prbs7_chk`)

On the 64 data bits of each 312.5 MHz word (bit 2k the msb of symbol k), PRBS7 of the block list
(x^7 + x^6 + 1, the new bit s7 xor s6). Unlocked, it seeds its state from the last seven bits of a word
and compares the next word with the sequence that state continues; a word with no mismatch locks it.
Locked, the state runs on from its own sequence (a line error costs one count, not three); a word with
16 mismatches or more (PRBS_LOSS) unlocks it and it seeds again.

- **No lock on a degenerate stream.** All zeros also satisfy x^7 + x^6 + 1: from state 0 the sequence
  continues with zeros, so a checker seeded from a run of seven zeros would lock on a dead link decided
  as all -3 and count no error. A seed of seven zeros is never used (the word compared against it is not
  judged), and lock is taken only while the state in use came from a nonzero seed. Every nonzero state
  continues the one PRBS7 sequence (runs of at most seven, no long alternating stretch), so no constant
  word (all zeros, all ones) and no alternating word (0101..., 1010...) is ever judged clean: such a
  stream never locks the checker, whatever level the slice decides.
- **Loss on such a stream.** Locked, the state never becomes zero; a constant or alternating stream gives
  about 32 mismatches a word, so the first such word unlocks it: `prbs_locked` falls six words after it in
  tb/logic's bench (each of the four streams), and the checker stays unlocked while the stream lasts.
- **Counters.** errors (mismatches while locked, the unlocking word included) and words (words compared
  while locked), 32 bits each, the upper 24 bits saturating. Inside, each adds in parts (errors: bits 3:0,
  7:4 a cycle later, 31:8 a cycle after that; words: bits 7:0, then 31:8), so that no carry runs far in one
  cycle. The outputs are aligned copies (errors' bits 3:0 two cycles late and 7:4 one, words' bits 7:0 two
  and 31:8 one): every bit of both counts the same words at every edge. A write to ERR_LO or a restart
  clears both; prbs_en low or leaving traffic holds them and unlocks.

## Sequencer and handshake

Time-outs are counted in 312.5 MHz words (3.2 ns).

| state | code | what runs | ends |
|---|---|---|---|
| IDLE | 0 | nothing (thresholds at 64) | train_en high: to CAL_1 |
| CAL_1 | 1 | input quiet. Three calibration engines walk e0 and o0 (seen through the lsb streams: e2 and o2 held at 127, so lsb = t0) and e1 to their toggle points | all three crossed: AVG_1; 1024 words: flag_cal, FAIL |
| AVG_1 | 2 | 32 more steps of the same walk, averaged: the three zero codes | 3 words after the last step: CAL_2 |
| CAL_2 | 3 | e2 and o2 (e0 and o0 held at 127: lsb = t2) and o1 | all crossed: AVG_2; 1024 words: flag_cal, FAIL |
| AVG_2 | 4 | averaged | CAL_3 |
| CAL_3 | 5 | ee, oe, er (their own streams) | all crossed: AVG_3; 1024 words: flag_cal, FAIL |
| AVG_3 | 6 | averaged | WAIT |
| WAIT | 7 | **tx_ready rises**: the far end may send, at any time. er sits 6 codes above its zero (signal detect); data thresholds at zero and +-48 codes (nominal) | signal seen in a 64-word window: LOCK (flag_lock and STATUS[15] clear). No end by time: WAIT_TIMEOUT (4096 words) without signal raises flag_lock and STATUS[15] (no signal yet), and WAIT goes on |
| LOCK | 8 | clock recovery closed | lock detected: ADAPT; LOCK_TIMEOUT (4096 words) from entering LOCK: flag_lock, FAIL |
| ADAPT | 9 | blind level acquisition (er roams between the -1 and +1 levels), data thresholds step to the midpoints, one code a dwell | both inner levels settled and in range, at least 12 codes apart, thresholds at their targets, 80 words at least: REFINE; 4096 words: flag_adapt, FAIL |
| REFINE | 10 | decision-directed estimates of all four levels (outer levels beyond the DAC's range flagged), thresholds follow one code a dwell; once the conditions hold, 1024 words more with thresholds following 1/8 code a dwell | the same conditions again, then the 1024 words: TRAFFIC; 4096 words before the conditions hold: flag_adapt, FAIL |
| TRAFFIC | 11 | **trained**. Decision-directed tracking of all four levels, thresholds follow 1/8 code every 8th dwell (track_en); clock recovery on; PRBS checker on; supervision (below) | loss of signal or loss of lock: flag_los or flag_lol, one event counted, IDLE (training again from the start) |
| FAIL | 15 | codes held where they were; flags set | restart or train_en low |

Every state also goes to IDLE on restart or train_en low; no other transition exists (the sequencer's
assertion a_seq_trans checks each state against this table's successors; FAIL has none). A restart or
train_en low clears every flag, STATUS[15] and the event counters; a write to LINK clears flag_los,
flag_lol and the event counters only.

The handshake: the far end must keep the line quiet (no signal: zero differential) until `tx_ready` is
high, and may start sending at any time after it. `trained` tells the host that data are valid. When
`tx_ready` falls (a retrain after a loss in traffic, or the host's restart) the far end must fall quiet
again until it rises: calibration needs the quiet line.

**Offset calibration.** Three engines walk three slicers at a time (the phases above). Each walk
step takes 11 words: 9 blank (the step's 3-cycle pipeline, the threshold register, up to 4 words of the
slice's latency and the capture register) and 2 measured (32 decisions). More ones than zeros: the code rises; fewer: it falls; equal: it stays. An engine has crossed
at its first reversal or stay. The mean code over 32 further steps is that slicer's zero (the code where
its threshold cancels its offset), kept with 3 fraction bits; the data thresholds add a fractional
target to it and round once. A slicer with no toggle point in range pushes against 0 or 127 (STATUS
bit 14): the walk times out (flag_cal). Why 32 steps: with the toggle point on a code, the walk
leaves that code up or down with even odds at every other step, and the mean of N steps scatters by
sqrt(N/2)/N code: 0.18 at 16 steps, where a zero a code off the toggle point needs only a 2.9-sigma mean
(the logic bench's loss-of-signal case met one on the model's typical parameters of 825ac8b: o1 at 65
against 63.98), 0.125 at 32 (4.2 sigma). Each phase takes 176 words more for it; training 1.7 us.

**Clock recovery.** Per 312.5 MHz word, 32 Alexander decisions (one per edge sample), of which only
symmetric transitions count (-3 <-> +3 and -1 <-> +1: msb differs, lsb equal). Early (the edge sample
equals the older symbol's sign): up, the code rises (a higher code lags). The vote is the sign of early
minus late; a tie votes nothing. Filter: f <- sat(f + K_I v), acc <- acc + K_P v + f (f as it stood
two edges before: the steps K_P v + f are prepared in registers), code = acc's integer part mod 64; K_P = 1/4 code (256
in 2^-10), K_I = 1/128 code (8), K_P/K_I = 32; f saturates at +-1 code a word (+-977 ppm) and is cleared in IDLE, so that every training starts from no frequency offset. Edge PI code = data code + 16. Lock: windows of 128 words; a window passes with
|sum of votes| <= 32 and at least 64 words voting; two passing windows in a row declare lock; a failing
window drops it.

**Thresholds.** Levels are estimated by the roaming error slicer er in codes relative to its own zero;
the three data thresholds (low, mid, high: shared by the even and odd slicers, each added to that
slicer's own zero code) step toward the midpoints of the estimates, one code per dwell in ADAPT and
1/8 code per dwell at the end of REFINE and 1/8 code every 8th dwell in TRAFFIC (which averages the
estimates' dither). A dwell is 10 words (6 blank, 4 measured); an estimate steps one code a dwell. After
the start of ADAPT or REFINE, or a pause of the roaming, a dwell starts 2 words late (ROAM_SETTLE: the
new estimates reach er's code through two more registers).
Decision-directed, er visits each level in a cycle of four: 4 codes above the estimate, at it, 4 below,
at it; the estimate balances where F(est + 4) + F(est - 4) = 1 on the dithered visits (F the level's
distribution), the centre of a symmetric distribution even where its samples form clusters with a gap
at the median (the previous symbol's ISI), and the undithered visits keep the median's slope where the
spread is narrower than the dither. In ADAPT the inner levels are found blind (quantiles 5/8 and 3/8 of all even
symbols: the medians of the -1 and +1 levels when the four levels are equally likely, as PRBS7 and
scrambled data give) and the outer thresholds are extrapolated from the inner spacing. In REFINE and
TRAFFIC er roams over all four levels decision-directed, with votes that the data's pattern cannot
bias (below); an outer level beyond the DAC's range (code 0 or 127; the outer levels, about +-320
mV at the best boost, lie beyond the +-260 mV range) is flagged out of range and its threshold is again
extrapolated: the outer spacing is taken as 61/64 of the inner (the front end compresses the outer
levels: 0.957 in the front-end eye at typ, `signoff sim signoff/lavrel.toml frontend_tb_eye --corner
typ`, schematic; 94 to 97 % in the model's parameters). A linear front end would leave the outer
thresholds about 6 mV inside their midpoints. A swing whose inner levels lie less than 12 codes (about 53 mV) apart does not finish ADAPT:
flag_adapt. A swing so small that the error slicer, 6 codes (about 26 mV) above zero, sees no signal
does not finish WAIT: after WAIT_TIMEOUT, flag_lock and STATUS[15], the sequencer still in WAIT.

**Level estimates that the data's pattern cannot bias** (`lavrel_level_loop`, decision-directed).
Principle: a level's samples at the sampling instant form four clusters, one for each level of the
symbol before (the first post-cursor, about -17 % of the main cursor at typ, boost 2); the level is the
median of those clusters weighted alike. The even symbols decided as the level measured are sorted by
the level decided in the odd symbol before each; in each dwell every class votes once, with its first
symbol in the dwell's four measured words (+1 above er, -1 below), and the estimate steps one code by
the sign of the four votes' sum (none on a tie). A dwell in which a class held no symbol of the level
holds the estimate: no step and no reversal counted (on PRBS7 a class of a level holds some four
symbols a dwell, so about one dwell in fourteen holds, estimated from the counts). So a run of equal
symbols (one class) has one vote a dwell however long it is, a mix of levels that is not balanced
weighs no class more than another, and a repeating pattern that never shows a level after each of the
four levels leaves that level's estimate where it stood. A word's new votes (up to four) are summed at
stage 2 in a signed 4-bit number, -4 to +4, and the dwell's sum at stage 3. Step and time constant: one code (about 4.4
mV at typ) a visit, a visit every fourth dwell (40 words, 128 ns); the data thresholds follow at 1/8
code every 8th dwell in TRAFFIC (one code in 640 words, 2.05 us), as before. The loop stays on in
traffic and under drift. What the classes do not cancel, the later cursors and the front end's slow
tail after a long run or under a mix that is not balanced, moves every cluster alike and is followed
as a move of the level; the low threshold is the mirror of the high one about zero (level -3 lies
beyond er's range), so such a common move of the levels after -3 runs or under a mix heavy in -3 moves
the low threshold the wrong way (the stress set's listed misses, `docs/stress.md`). Before this, each
symbol decided as the level voted (above minus below over all of them): runs of +3 pulled the +3
estimate to the runs' own settled level and both outer thresholds some 15 to 20 mV inward, and the
stress set at typ made up to 675 errors (docs/failures.md, The threshold adaptation under the stress
set).

## Supervision in traffic (loss of signal, loss of lock)

In TRAFFIC two detectors watch the link; either one, asserted, sets its sticky flag (flag_los,
flag_lol; both at once set both), counts one event (EVENTS, 8 bits each, saturating at 255), raises
`link_lost`, and sends the sequencer to IDLE: training starts again from offset calibration (tx_ready
and trained fall; the enables stay as the host wrote them). Before TRAFFIC the detectors change
nothing. The PRBS checker's counters are not cleared by a retrain (a write to ERR_LO or a restart
clears them): the words lost before the detection count as errors.

**Loss of signal** (`lavrel_los`). A quiet line (zero differential, a few mV of noise) lies between the
outer data thresholds, so every decision is inner (lsb = 1: t0 = 1, t2 = 0); PRBS7 has 63 outer symbols
in 127, scrambled data about half. The detector counts the outer decisions (lsb = 0) of the even and
odd lsb streams (32 a word) over windows of LOS_WIN = 256 words (819 ns, 8192 decisions). A window with
fewer than LOS_LOW = 512 (1/16) is low, one with at least LOS_HIGH = 1024 (1/8) is high, one between
is neither and breaks either run (the hysteresis). LOS asserts after LOS_SET_WINDOWS = 2 low windows in
a row and deasserts after LOS_CLR_WINDOWS = 2 high windows in a row. Detection time: 512 to 772 words
(1.6 to 2.5 us) after the line falls quiet (a window whose first 32 words or more carry data is not
low). It runs from WAIT to TRAFFIC (where the data thresholds apply; LINK[0] shows it), cleared
elsewhere. A constant inner level (-1, +1) looks the same as a quiet line; a constant outer level
(-3, +3) does not, and is caught as a loss of lock.

**Loss of lock** (`lavrel_lol`), running in TRAFFIC only; LOL is the OR of:
1. with the PRBS checker running (CTRL.prbs_en): the checker unlocked for LOL_PRBS_WORDS = 1024 words
   in a row (3.3 us), once traffic has run LOL_GRACE_WORDS = 256 words (the checker locks on clean
   PRBS7 within about 10). A bit error does not unlock the checker; a stream that is not PRBS7 does.
   With prbs_en high the link is supervised as a PRBS7 link: traffic of other data needs prbs_en low.
   1024 words is longer than LOS takes, so that a line fallen quiet is reported as LOS.
2. in either mode (with prbs_en low the only one): the clock recovery's activity over windows of
   LOL_WIN = 512 words (1.6 us). A window fails when fewer than LOL_MIN_ACTIVE = 64 of its words vote
   (1/8; on PRBS7 in tb/logic's bench 96 to 98 % of the words in traffic vote, `vote_share`; a constant
   level has no symmetric transition and votes in none) or when the frequency register sits at its
   saturation (+-1 code a word, 977 ppm) in every word of the window. LOL asserts after LOL_WINDOWS = 2
   failing windows in a row: about 960 to 1540 words (3.1 to 4.9 us) after the loss.
The vote balance is not used: under sinusoidal jitter (1.2 UIpp at 1 MHz in the model's jitter
tolerance test) the loop slews legitimately and its votes share a sign for half a period.

In tb/logic's bench (`python3 tb/logic/run_logic.py`, Icarus, the behavioural slice): the line fallen
quiet in traffic was flagged as LOS after 601 words (`loop_los_return`), a constant -1 level as LOS
after 601 words (`loop_const_m1`), a constant +3 level as LOL after 1012 words (`loop_const_p3`), a
constant -3 level with prbs_en low as LOL after 1057 words (`loop_const_m3_noprbs`); at 9dbfe2c.

**Assertions.** `lavrel_seq` carries three properties, simulation only (`ifndef SYNTHESIS`; the flow's
yosys-slang reads the sources with SYNTHESIS defined and `--ignore-assertions`): a_seq_trans (each state
only to its successors in the table above, or to IDLE by the host), a_retrain_traffic (a LOS or LOL
event is recorded only on the move from TRAFFIC to IDLE) and a_retrain_flagged (a move from TRAFFIC to
IDLE not made by the host always records one). They are concurrent properties in Verilator 5 (the model
benches of tb/model run them); Icarus 13 has no concurrent assertions ("sorry:
concurrent_assertion_item not supported"), so under `__ICARUS__` the same checks are immediate
assertions on the last cycle's values (tb/logic runs them). `python3 -m pytest tests/test_seq_assertions.py`
runs the sequencer's own bench (tb/logic/tb_seq.sv) in both simulators on the design (no assertion
fires) and with each planted bug of tests/faults/ (seq_skip_wait, seq_retrain_lock,
seq_retrain_unflagged): the assertion aimed at must fire.

## Latencies (ckw cycles)

Counted from the `ckw` edge that takes a word of `q` (edge n).

| path | the pins or outputs change after edge |
|---|---|
| clock recovery: `q` to the PI pins (early/late, half counts, counts, vote, acc, pin registers) | n + 6 |
| `q` to `word_*` (the newer half of a 64-symbol word; the older half one more) | n + 1 |
| `q` to the PRBS counters at the checker's outputs (capture, compare, counts of groups of four, quarter counts, half counts, count, add, the upper parts' carries; the lower parts held back to meet them) | n + 8, every bit of both counters (inside, errors' bits 3:0 and words' bits 7:0 add at n + 6) |
| `q` to `prbs_locked` (unlocking: compare, counts, decision) | n + 6 |
| a threshold code chosen inside to its pins | 1 edge after it is chosen |
| register write to the register | 2 edges (port register, then the register); `reg_rdata` two edges after the address |

The clock recovery's whole loop latency adds the slice's own (sampling to `q`, about 2 words assumed):
about 8 words, used for the loop dither in the budget (`budget/budget.py`). The calibration engines and the
roaming error slicer leave blank words after each threshold change; they assume that the `q` word taken 4 ckw
edges after a threshold pin changes is decided wholly with the new code.

## What the model and its bench need

- Drive `q` as the slice does: changing shortly after `ckw` rises, stable at the next rising edge.
- After a loss in traffic (`link_lost` rises, `tx_ready` falls) keep the line quiet until `tx_ready` is
  high again, as at the first start.
- Derive `ckw` from the data PI's clock as the slice does (its dividers): when the PI code wraps through
  63 -> 0 under a frequency offset, the word moves on with the clock and no symbol is dropped or repeated.
  A bench with a fixed `ckw` must unwrap the PI phase (tb/logic/slice_bm.sv does).
- Keep the line quiet (no transmitter signal; noise allowed) until `tx_ready`; then send.
- A threshold code change on the pins must show in every decision of the `q` word taken 4 ckw edges later.
- Read the codes found from the pins, or from registers 0x02 (PI) and 0x20 + s (thresholds and zeros).
- `trained` = 1 is the model's `trained` row; `flag_cal | flag_lock | flag_adapt` is the calibration flag
  of the small-swing case; TRAIN (0x0B) x 3.2 ns is the training time.
- The PRBS7 checker needs the transmitter's PRBS7 of the block list (x^7 + x^6 + 1 from all ones, symbol k
  carrying bits 2k and 2k+1), at any offset.

## Checks of the logic alone (tb/logic, `make logic`)

`python3 tb/logic/run_logic.py` runs each module's bench in Icarus against an independent answer
(detector against the sampled waveform, filter against its equations in reals, PI pins against cos/sin,
PRBS against a serial generator, word layout against the block list, register map) and the whole logic
around a behavioural slice of its own (tb/logic/slice_bm.sv: PAM4 PRBS7 with straight ramps, slicer
offsets and LSBs, noise and 1.32 ps rms jitter): nominal, +-200 ppm, a 0.56x swing, two swings too small
(flag_lock and STATUS[15] in WAIT at 20 mV, flag_adapt at 60 mV outer level), a slicer with no toggle
point in range (flag_cal), a far end that starts 7000 words after tx_ready (flag_lock and STATUS[15]
in WAIT, then training), a loss of signal in traffic (the line quiet: LOS, calibration again on the
quiet line, the transmitter back after tx_ready, traffic without PRBS error) and a constant level in
traffic (+3: LOL; -1: LOS; -3 with prbs_en low: LOL from the clock recovery's activity; then neither
trained nor the checker locked over 4000 words). The sequencer alone runs against its state table in
tb/logic/tb_seq.sv (the training's states in order, retrains from traffic only, the flags and event
counters, their saturation and clears, WAIT's and LOCK's time-outs). The project's real-number model and its closed-loop bench are separate (model/).
The same whole-logic bench runs again built by Verilator 5 with --assert (cases vl_loop_*), where the
properties below are checked.

## Properties (concurrent assertions)

In `rtl/lavrel_logic.sv` under `ifndef SYNTHESIS` (and left out of Icarus's compile: Icarus 13 has no
concurrent assertions). Verilator 5 with --assert runs them: in every bench of the model with the logic
(benches/model_sim.py builds them so: signoff's benches logic, model and drift) and in tb/logic's
vl_loop_* cases (make logic). A property that fails stops the run and fails the bench.

| property | what it checks, at the pins |
|---|---|
| `a_pi_pins_in_table` | the data and the edge PI pins are each a row of the PI table |
| `a_edge_pins` | the edge PI pins, decoded back through the table, are the row at the data pins' code + 16 |
| `a_pi_step` | the data PI code at the pins steps at most PI_STEP_MAX = 2 codes a word (K_P + F_MAX = 1.25 codes a word, and acc's fraction), unless force_pi was set in the last three words |
| `a_cal_th_still` | during a word the calibration engines measure, no threshold pin changed at the TH_SLICE_WORDS - 1 = 3 edges before the word was taken (a pin change shows wholly in the word taken 4 edges later), unless force_th |
| `a_cal_partner` | during such a word of the first phase e2 and o2 sit at CAL_HOLD_CODE (127), of the second e0 and o0 |
| `a_roam_th_still` | during a word the level loop measures, the error slicer's pins did not change at the 3 edges before it was taken, unless force_th |

Each fires on a bug planted for it: tests/test_logic_props.py applies tests/faults/logic_prop_*.patch
to a copy, builds tb/logic/tb_loop.sv with Verilator and finds the property among those that failed; the
unpatched copy reports none.

## Changes

- First issue.
- Timing closure: every popcount is a balanced tree and is registered; the vote has one more register
  (clock recovery 6 cycles from `q` to the PI pins, was 3); the PI pins are decoded from acc's register;
  the loop filter prepares f, f + K_P and f - K_P in registers (acc takes f as it stood two edges
  before) and adds in two parts with carry select; calibration steps take 11 words (9 blank, was 8
  with 6 blank); the odd_lead alignment is made ahead of the capture
  register; the roaming slicer, the threshold targets and the PRBS counters are pipelined (their
  figures move a few cycles later; nothing at the ports changes meaning).
- PRBS error counter: the count it adds has a register of its own (zero for a word not counted; the
  lock logic's count register drives no adder), and its low byte adds in two nibbles, bits 7:4 a cycle
  after bits 3:0 and bits 31:8 a cycle after that. The routed flow of e4f0790 (the RTL of 5c1e597) had
  missed setup at slow by 0.3735 ns on the old 8-bit add with its enable.
- Level loop: the dither choice of each level (on, and its sign) is registered beside the level's er
  code, and the threshold code takes the clamp of that code plus the chosen dither: the same codes at the
  same edges as the old sum-then-dither registers (a lockstep Icarus run of both, 400000 cycles, 0
  mismatches, on the branch that first made it). The flow of f660047 had missed setup at slow by
  0.071 ns on that path; the flow run of a commit with this RTL that is not in this
  repository met it by 0.020 ns.
- Register port: its inputs are registered; a write reaches its register one edge later, `reg_rdata`
  follows two edges after the address (was one).
- Data thresholds carry 3 fraction bits, and so do the calibrated zeros: each slicer's code is its
  fractional zero plus the fractional target, rounded once.
- tx_ready rises once the last zeros are latched (3 words after the last averaged step).
- Calibration: three engines in three phases (e0 o0 e1, then e2 o2 o1, then ee oe er) in place of one
  walker a slicer (area); the state codes after IDLE changed: CAL_1..AVG_3 are 1..6, WAIT 7, LOCK 8,
  ADAPT 9 (FAIL stays 15).
- REFINE (10) between ADAPT and TRAFFIC (now 11): the decision-directed estimates could lie several codes
  from the blind ones, and in traffic the thresholds followed them at 1/8 code a dwell; the model's
  logic bench then counted errors early in traffic. Now the thresholds follow them in whole codes
  before `trained`. Training takes 1400 to 1550 words in tb/logic's bench, 4.3 to 5.0 us on the model.
- Outer thresholds extrapolated with an outer spacing of 61/64 of the inner (was equal spacing): on the
  model the outer thresholds sat 7 to 11 mV outside their midpoints.
- Threshold wander and jitter tolerance (the model's jtol_1mhz was 0 to 0.6 UIpp): the decision-directed
  level estimates walked across the gap between the ISI clusters at each level's median (thresholds
  30 to 44 mV peak to peak in traffic on the model at typ): er now dithers by +-4 codes on alternate
  visits; REFINE ends with 1024 words of 1/8-code threshold steps; in traffic a threshold steps at every
  8th dwell only; K_I 1/128 code (was 1/256; K_P/K_I = 32) so that the integral path follows the slope
  of 1 MHz jitter. Training takes 2400 to 2650 words in tb/logic's bench (make logic) and 7.6 to 7.7 us
  on the model (signoff sim signoff/lavrel.toml model, typ and slow; was 4.3 to 6.3).
- Supervision in traffic and WAIT without end: a loss of signal (lavrel_los: outer decisions over
  256-word windows, 1/16 and 1/8 with two windows each way) or of lock (lavrel_lol: the PRBS checker
  unlocked for 1024 words after a 256-word grace; the clock recovery's voting words and the frequency
  register's saturation over 512-word windows) in TRAFFIC sets flag_los or flag_lol, counts an event,
  raises the new port `link_lost` and trains again from IDLE (TRAFFIC used to be kept whatever arrived).
  WAIT no longer fails: WAIT_TIMEOUT raises flag_lock and STATUS[15] and WAIT goes on (a far end that
  started more than 13.1 us after tx_ready used to end in FAIL); LOCK_TIMEOUT counts from entering LOCK
  (it counted from tx_ready). TRAIN starts again at a retrain. LINK (0x0C) and EVENTS (0x0D) are
  defined; their contents are made in lavrel_logic (the register port maps them). The sequencer's legal
  transitions and its retrains are asserted (Verilator concurrent, Icarus immediate), each assertion
  shown to fire on a planted bug. Before TRAFFIC nothing else changed: tb/logic's nominal, +-200 ppm,
  180 mV, 60 mV and stuck-slicer cases gave the same figures as before (train_words 3146, 3314, 3156,
  3387, 5902; `python3 tb/logic/run_logic.py`, Icarus, at da2c74d and at 80e44d0). On the model
  (schematic-derived parameters), `signoff sim signoff/lavrel.toml model --corner typ` printed the same
  figures at da2c74d and at 80e44d0, CPU seconds aside: trained 1, train_time_us 10.7808,
  jtol_1mhz_uipp 1.16 (+200 ppm 1.16, -200 ppm 1.20), traffic_errors 0 over 639,996 symbols, codes boost
  2, PI data 10, PI edge 26, thresholds e0 30, e1 65, e2 95, ee 63, er 5, o0 32, o1 63, o2 96, oe 64;
  no retrain note in any of its logs (the jitter ramps included, to their failing steps: +200 ppm 1.2
  UIpp, estimate 3.9e-7 and no error; -200 ppm 1.4 UIpp with 25,901 decision errors and 1.24 UIpp
  with 351). `signoff sim signoff/lavrel.toml logic` (model, tests/cases/model_typ): failures 0,
  calibration_flagged 1 at both commits; small_quiet now ends in WAIT with flag_lock (train_time_us
  17.808, was 17.8016 in FAIL). `signoff sim signoff/lavrel.toml drift --corner typ` at 80e44d0 (model):
  errors 0 over 1.0016e7 symbols, trained at the end, no retrain note. The stock OpenROAD flow
  (`python3 flow/run_flow.py` with its detailed routing on 2 threads, at 9dbfe2c, the RTL of 80e44d0):
  routed, 5 % derate, setup slack at slow +0.2093 ns, hold slack at fast +0.0924 ns, 0 route
  violations, 15,294 cells, 283,515 um2; the worst setup paths are those of the threshold multiplexer
  and the level loop, none in the new modules. The event counters drive only `link_events`, which no
  register read at that commit: synthesis removed them there, and that run did not time them (the
  merge maps them to EVENTS).
- PRBS7 checker, registers and properties. The checker locked on a constant stream of zeros (a dead
  link decided as all -3: x^7 + x^6 + 1 holds for all zeros) and counted no error: now no seed of seven
  zeros and no lock from a degenerate state, and a constant or alternating stream unlocks it (tb/logic's
  tb_prbs: each of 0, 1, 0101..., 1010... never locks in 64 words and unlocks it after lock in 6 words).
  Its counter outputs are aligned (every bit of both counts the same words; n + 8 from `q`, where the
  low bits came at n + 6 and the upper error bits at n + 8; the latency table had said n + 5), so that a
  reading at one edge is exact. Registers: a restart write (CTRL bit 15) leaves the rest of CTRL as it
  was (a write of 0x8000 had cleared train_en, cdr_en, track_en, prbs_en and set boost 0); STATUS[14] is
  held through FAIL (it had read 0 once there); reading ERR_LO takes a snapshot that ERR_HI, WORDS_LO and
  WORDS_HI read; LINK (0x0C) and EVENTS (0x0D) for the supervision. The
  immediate assertions that could not fail (up and dn together, early and late together, the edge code
  against a registered copy, a partner code against the constant just assigned) are gone; concurrent
  properties at the pins take their place (Properties, above). Level loop: a_roam_th_still found that
  the first measured words of REFINE's first dwell (and of ADAPT's after a restart) were decided in part
  with the error slicer's old code (its new estimate reaches the code through two more registers than a
  change of level does); a dwell now waits ROAM_SETTLE = 2 words after init, seed_outer or a pause of
  the roaming, and an interrupted dwell starts again. Training takes 3186 to 3371 words in tb/logic's
  Icarus cases (was 3146 to 3387) and 3115 to 3368 in its Verilator cases (make logic); 10.32, 10.77 and
  10.55 us on the model at 0, +200 and -200 ppm (was 10.17, 10.52, 10.51; signoff sim signoff/lavrel.toml
  logic --corner typ, the model).
- Each training starts from no frequency offset: the loop filter's frequency register is cleared while
  the sequencer is in IDLE (f_clear). A retrain after a loss of signal had started with f where the
  votes on the quiet line had driven it (up to its end, some 970 ppm) and the loop had locked there on a
  steadily turning phase (docs/failures.md, the retrain after a loss of signal). A cold start is
  unchanged.
- Level loop, decision-directed: the class votes above (each class of a level votes once a dwell; a
  dwell with a class missing holds), in place of a vote from every symbol decided as the level. The
  votes are summed at stage 2 (a commit of branch stress not in this repository, for the flow's setup at
  slow); there a word's sum was first held
  in 3 signed bits, and four votes of +1 wrapped to -4 (tb/logic's Verilator loop cases at +-200 ppm put
  the mid thresholds 7 mV low on run 12's commit, not in this repository; docs/failures.md, Run 12): now 4 bits.
- Offset calibration averages 32 steps in place of 16 (Offset calibration, above): each calibration
  phase 176 words longer; tx_ready rises 6.30 us after reset on the model (was 4.57 us; the logic
  bench's cases, signoff sim signoff/lavrel.toml logic on the commit of branch stress that made this change, not in this repository; model).
- Register port: the read multiplexer selects by a one-hot decode of the address registered beside
  addr_r (from the port's address, the same edge), so no decode lies between a register and
  `reg_rdata`; the same data at the same latency (tb/logic's tb_regs, make logic). The flow on the commit of branch stress
  with the calibration sum in two parts (not in this repository) had missed setup at slow by 0.114 ns on addr_r through the decode and the multiplexer.
- LOS detector: each stream's outer decisions counted in halves of 8 (four popcounts registered, their
  sum the next cycle) in place of a popcount of 16 in one cycle: the same count at the same cycle
  (tb/logic's LOS detection words unchanged). The flow in run 13 (the `.ci/run` of a commit not in this repository; docs/failures.md, Run 13) had missed setup at
  slow by 0.175 ns at u_cap.ol through that popcount.
- Loop filter: acc is held as its fraction, its integer part and the fraction's last carry, acc =
  {ir + cr, fr}; the carry enters the integer part one edge later, inside its own 6-bit add, and the PI
  pins are decoded from ir + cr (one increment after the registers). The same acc at every edge (the
  old and the new module side by side, 4,000,000 random cycles of votes, runs, forces and clears: no
  difference; a bench not kept) and the same figures in make logic.
- Sequencer: lost (the move from TRAFFIC to IDLE) comes from two decodes registered with state and nst
  (state == TRAFFIC, nst == IDLE; assertion a_lost_decode), in place of the decodes after the
  registers; the same cycle. With the flow's setup repair changed (docs/failures.md, The flow's setup
  repair), these two paths were the slow corner's worst.
