# Lavrel: a 20 Gb/s PAM4 receive slice in IHP SG13G2

Lavrel is the receive slice of one 20 Gb/s port of a network switch or retimer: PAM4 at 10 GBd, from the
pad to a parallel word, in IHP SG13G2. Its data path is npn13G2 current-mode logic on a 2.5 V supply
(`vcc`); bias, demultiplexing and control are sg13_lv CMOS on 1.2 V (`vdd`). It terminates the line in
50 ohm per side, equalises a lossy package route and trace with a one-stage CTLE, samples at half rate
(5 GHz, I and Q from the host's PLL, rotated by two phase interpolators) with nine threshold-trimmed CML
slicers, Gray-decodes, and demultiplexes 1:16 to a 112-bit CMOS word at 312.5 MHz. Its logic
(`rtl/`, synthesisable SystemVerilog) completes the word to 224 bits at 156.25 MHz, recovers the clock
(Alexander detector, PI loop filter), calibrates the slicers' offsets, adapts the thresholds to the
levels, checks PRBS7 and supervises the link in traffic (a loss of signal or of lock is flagged, counted
and trained again from the start); a real-number model of the slice (`model/`) lets the logic train itself
at every corner, and the transistor lane runs on the codes that it found.

```
 channel   term    ctle        slicers (CML master-slave)        gray      CML 1:4     CML->CMOS  CMOS 1:4
 padp/n -> [50R] -> [CTLE] -+-> even: d0 d1 d2 (+tdac each) ----> [gray] -> msb,lsb --+-> 3x dmx12 -> cml2cmos -> cmos_dmx14 -> q[111:0]
                            |   even: edge, error (roaming)  ---------------> edge,err-+   (7 streams at 5 Gb/s -> 28 at 1.25 Gb/s -> 112 at 312.5 Mb/s)
                            +-> odd:  d0 d1 d2, edge (+tdac) ---> [gray] -> msb,lsb,edge
 ckI/ckQ -> [pi + lbuf] data -> ckbuf -> ckd 5 GHz -> slicers; div2 -> 2.5 GHz (master: even group, slave: odd group) -> div2 -> 1.25 GHz -> cml2cmos -> cmos_ckdiv -> ckw 312.5 MHz
 ckI/ckQ -> [pi + lbuf] edge -> ckbuf -> cke (16 codes = 90 deg after ckd) -> edge slicers     (pidac sets each PI's weights)
 q[111:0], ckw -> lavrel_logic: last 1:2 -> 224-bit word; CDR -> PI codes; offset walk, level loop -> nine threshold codes; sequencer, PRBS7, registers
```

## Results

Every figure below is from the `.ci/run` of commit f505e55 on a clean clone with an empty HOME (`make
test`: the unit tests, `make logic` and `signoff/pi.toml` beside `signoff run -j 8 signoff/lavrel.toml`,
8 cores, no other work on the machine), called "run 26" here and in `signoff/pending`, unless the row names
another run. It ended SIGNOFF OPEN: every row met but the two of the logic bench not yet printed
(logic_recovery, logic_loss_flagged: `signoff/pending`), faults 3 of 3, `signoff/pi.toml` SIGNOFF PASS, 298
unit tests passed; 1 h 15 min 29 s of wall time, over the 60 minutes asked (What the runs cost). Transistor
figures are from ngspice on the blocks' schematics with estimated wire loads (the clock nets' too), the data
PI (both PIs of the lane) as drawn and extracted (capacitance); model figures are from the real-number model
with its parameters from block simulations at the corner. The lane is a transient: it compares the symbols
given and proves no low error rate (ngspice's devices are noiseless in a transient). The lane ran on the
codes that the logic found on the model at each corner (boost / data PI code, the loop's mean / outer
threshold codes e0, e2 at the pins; their tdacs add a fixed -24 and +24 LSB): typ 2 / 8 / 31, 95; slow 1 /
2 / 39, 87; slow_cold 1 / 5 / 33, 93; fast 2 / 11 / 34, 92. Every figure that run 25 printed too (the
`.ci/run` of 24 December, on a commit not in this repository whose netlists and benches of those rows are
this commit's: docs/failures.md, The commits of 24 December) is the same in run 26 but the CPU seconds. Earlier runs and what each carried: `signoff/pending`'s header
and docs/failures.md.

| row | limit | figure (typ / slow / slow_cold / fast) | source | met |
|---|---|---|---|---|
| prbs_typical | 0 bit errors | 0 of 640 bits (320 symbols) | schematic | yes |
| prbs_every_corner | 0 bit errors | 0 / 0 / 0 / 0 | schematic | yes |
| prbs_symbols | >= 300 | 320 / 320 / 320 / 320 | schematic | yes |
| eye_height | >= 60 mV | 177.3 / 178.1 / 181.3 / 172.7 mV | schematic | yes |
| eye_width | >= 0.25 UI | 0.578 / 0.688 / 0.625 / 0.578 UI | schematic | yes |
| energy | <= 18 pJ/bit | 11.47 pJ/bit at typ (slow 10.30, slow_cold 10.51, fast 12.48; run 9 before the savings: 12.52 at typ) | schematic | yes |
| model_agreement | <= 20 % | 3.13 / 0.76 / 1.62 / 2.70 % | model against schematic | yes |
| pi_inl | <= 15 deg | 1.39 / 2.03 / 1.36 / 0.70 deg | extracted PI | yes |
| pi_monotonic | > 0 deg | smallest step 4.94 / 4.71 / 5.01 / 5.23 deg | extracted PI | yes |
| threshold_error | <= 10 mV | 7.40 / 7.61 / 6.60 / 7.98 mV (worst of 10 samples) | schematic | yes |
| model_trained | 1 | 1 / 1 / 1 / 1 | model | yes |
| jtol_1mhz | >= 0.7 UIpp | 1.20 / 1.20 / 1.20 / 1.24 UIpp | model | yes |
| jtol_1mhz_stretch | >= 1.0 UIpp | as jtol_1mhz | model | yes |
| train_time | <= 20 us | 11.64 / 12.09 / 11.81 / 11.64 us | model | yes |
| drift_errors | 0 | 0 / 0 / 0 / 0 | model | yes |
| drift_symbols | >= 1e7 | 1.0016e7 at each corner | model | yes |
| logic_failures | 0 | 0 | RTL on the model (typical parameters) | yes |
| logic_flagged | >= 1 | 1 | RTL on the model | yes |
| logic_dead_link | 0 | 0 (eight cases: each level in place of data from tx_ready on, and each after 2048 words of traffic) | RTL on the model (typical parameters) | yes |
| logic_los_retrain | >= 1 | 1 (2048 quiet words in traffic at +200 ppm: flagged, trained again, 20,000 words after the return without error) | RTL on the model (typical parameters) | yes |
| reset_unknowns | 0 | 0 | RTL (Icarus) | yes |
| reset_checked | >= 1 | 410 | RTL (Icarus) | yes |
| flow_route_violations | 0 | 0 | OpenROAD flow | yes |
| flow_derate | >= 5 % | 5 % | OpenROAD flow | yes |
| flow_setup_slow | >= 0 ns | 0.0742 ns | OpenROAD flow, slow library, maximum RC | yes |
| flow_hold_slow | >= 0 ns | 0.2961 ns | OpenROAD flow, slow library, maximum RC | yes |
| flow_setup_fast | >= 0 ns | 1.662 ns | OpenROAD flow, fast library, minimum RC | yes |
| flow_hold_fast | >= 0 ns | 0.0968 ns | OpenROAD flow, fast library, minimum RC | yes |
| pi_inl_drawn (pi.toml) | <= 15 deg | worst 2.03 deg (signoff run signoff/pi.toml in run 26: SIGNOFF PASS) | extracted PI | yes |
| soa_vce | <= 1.6 V | 1.402 / 1.323 / 1.417 / 1.517 V (div2 #2's follower tails; the CTLE's input pair at slow_cold) | schematic | yes |
| soa_vbc | <= 0.4 V (typ, slow) | 0.381 / 0.387 V (typ: o0's input-side clock switch; slow: the edge ckbuf's pull-down pair; 0.637 / 0.412 V at slow_cold / fast, outside the row: a slicer's slave tail, the edge pidac's sign switch) | schematic | yes |
| flow_check_setup | 0 issues | 0 | OpenROAD flow | yes |
| flow_electrical | 0 violations | 0 | OpenROAD flow | yes |
| logic_recovery | 0 cases | not yet printed by the logic bench | RTL on the model | pending |
| logic_loss_flagged | 0 cases | not yet printed by the logic bench | RTL on the model | pending |
| slicer_range | mean less 3 sigma >= 0 mV (30 samples) | 1.42 / 2.58 / 1.51 / 8.84 mV (er at its -1 or +3 level in every sample) | schematic | yes |

`docs/datasheet.md` holds the same run's figures (run 26's), written by `make datasheet` from its tables
(`make datasheet RUN=build/signoff COMMIT=f505e55` on run 26's clone). The jitter tolerance and jitter
transfer against frequency (`make jtol` on deaad04: typ and slow, 0.1 to 20 MHz, the committed parameters of
`tests/cases/model_typ` and `model_slow` that `make model_case` wrote on 356bf50, model) are in
`docs/jtol_typ.csv`, `docs/jtol_slow.csv`, `docs/jtf.csv` and `docs/jtol_typ.png`: 1.232 / 1.204 UIpp at 1 MHz
at typ / slow, 0.224 UIpp at 3 MHz at both against 0.420 at 20 MHz (the dip below the high-frequency floor:
the loop peaks), the transfer +5.3 / +5.8 dB at 5 MHz with its -3 dB at 12.5 / 11.4 MHz (0.1 UIpp in). The
loop's own wander (`make dither` on deaad04, `docs/loop_dither.csv`): 1.55 to 1.66 codes rms about the
trend, its 0.1 / 99.9 % points -3.7 / +3.6 codes, the frequency register 47 to 50 ppm rms. `make budget`
reads those beside the benches' figures (`make budget_figures` on deaad04): the stability factor K_P /
(K_I L) 4, the K_I its rule derives 1/512 against the logic's 1/128, the slew-limited transfer corner 12.2
MHz at 0.1 UIpp, the measured dither 0.227 UIpp in place of its formula's 0.125, and so 0.84 UIpp at 1 MHz
(a bound below the model's 1.2). The training trace (`make train SEED=3`) is in `docs/train_trace_typ.png`
(remade on 84af52a).

### The sampled margin: timing scans on transistors

`make lane_scan CORNER=typ` (and slow) runs the lane at the trained data code moved by each of
SCAN_OFFSETS (both PIs moved, the edge PI 16 codes ahead, the clock recovery open, 320 symbols a run, one
transient a folder, side by side) with the model's noise-free bathtub at every code beside it, and writes
`docs/lane_scan_CORNER.md` and `.png` (benches/lane_scan.py). The lane also prints each clock's phase in the
lane, the slice's settling against the compared window (5.4 ns at typ, 0.52 ns at slow to spare) and its
errors by word and by sent level; `SCAN_PART=2` runs more offsets of the same corner into a folder of its
own and makes one record of the parts. On commit 356bf50 (schematic with estimated wire loads, extracted PI;
the lane's data code the loop's mean on the model, 8 at typ and 2 at slow; two parts a corner,
docs/lane_scan_typ.md and lane_scan_slow.md):

| corner | clean window about the trained code | clean margin each side | model at every code, noise-free |
|---|---|---|---|
| typ | -13 to +7 codes clean, errors at -16 (144) and +8 (3) | at least 13 codes (0.41 UI) left, 7 (0.22 UI) right | -11 to +10 clean |
| slow | -13 to +9 codes clean, errors at -16 (134) and +12 (93) | at least 13 (0.41 UI) left, 9 (0.28 UI) right | -11 to +11 clean |

The aim of the sampled margin, 0.175 UI (5.6 codes) clean on each side of the loop's mean phase, is met at
typ and slow on transistors (noise-free, 320 symbols an offset). The trained phase sits right of the
window's centre (-3.5 codes at typ, -2.0 at slow), nearer its right edge. Before the matched clock paths
the trained phase sat 3 codes (0.094 UI) from the window's right edge at slow (clean -17 to +3 about code
8: make lane_scan CORNER=slow on 316573b): the edge slicers' clock came 2.0 to 3.4 codes early against the
data slicers' (the edge PI drives one buffer and the data PI two; the edge buffer two slicers, the data
buffer four and div2 #1), so the Alexander lock put the data sample late. Dummy loads of kit cap_cmim on
pie, ckdo and cke (spice/lavrel_rx.py, DUMMY_CLOCK_FF) give the three 5 GHz paths one delay (bench
clock_paths: the edge clock 15.94 to 16.17 codes after the data clock, the odd slicers' 31.98 to 32.12 after
the even ones' at the four corners; in the scans above 15.80 to 15.95 and 31.99 to 32.01), and the model
takes each PI's delay on its fan-out and the odd edge from the same bench (docs/failures.md, The sampled
margin; The odd clock one code late in the lane: ckdo's first dummy, sized from an operating point before
the clock pairs' self-heating settled, made the odd clock 1.0 / 1.4 codes late at typ / slow in the scans
of 7c916b7).
Still open (signoff/pending): the loop's dither about its mean (loop_hold), and what the model does not
yet hold of the transistors' eye (model_eye_window).

The model now takes the slicers' sampling window (slicer_aperture's small-signal step sweep in the
aperture run: the model samples the front end weighted over it, model/rnm_frontend.sv), the odd slicers'
edge and each PI's delay on its fan-out from clock_paths' power-up deck, and the drift's supply-step sets
measure the front end's AC at their own supplies. `make model_eye CORNER=typ` (and slow) prints the model's
noise-free window at every code less the transistors' (docs/model_eye.md): against the scans of 7c916b7,
centre / width +0.5 / +3.0 codes at typ and +1.8 / -0.5 at slow before these parts, +1.5 / +3.0 and +1.2 /
+0.5 after; against the scans of 356bf50 above (tests/cases/lane_scan_*, make model_eye on f505e55,
schematic block sets) +3.0 / +0.0 at typ and +2.0 / -2.0 at slow: the model's window sits 2 to 3 codes
right of the transistors'. Not yet in the model: the word latency and ckw delay, each slicer kind's offset and
its drift, the slicers' clocked load on the CTLE output (a trial front-end transient at typ: 9.9 mV rms at
the data sampling instants). The clock recovery's loop, three attempts on branch loop (not in this repository), none landed:
docs/failures.md (The clock recovery's loop, attempts 2 and 3).

### Traffic that is not PRBS7: the stress set

`make stress` trains the logic on the model on PRBS7 and then sends each case of
`tests/cases/stress/set.csv` (runs of each of the four levels, of 16 to 512 symbols every 64 to 4096, level
mixes that are not balanced, two repeating 8-symbol patterns) for 60,000 words at +200 and -200 ppm with
1.32 ps rms random jitter, at typ and slow (`docs/stress.md`, made on commit bce676a with the parameters that `make model_case`
wrote on 356bf50; model, `tests/cases/model_typ` and `model_slow`). Each level's estimate weighs its four neighbour classes alike
(docs/logic.md, Thresholds), and the CTLE's doublet (spice/ctle.sp) cuts the front end's slow tail at boost
2 from 6.6 / 2.8 / 3.0 / 10.0 % of the cursor (spice/ctle.sp's header before 07829b4, schematic) to 1.1 / -2.0 / -1.9 / 3.7 % at typ / slow / slow_cold / fast
(benches/frontend_tail_ac.py on ctle_tb_ac at each corner, commit 07829b4, schematic): every case met at typ and slow, no decision error in any run, worst estimate
7.60e-29 at typ (the mix of 50 % -3, at -200 ppm) and 3.46e-30 at slow (the same mix at +200 ppm); PRBS7 on
the same runs 2.16e-37 and 2.61e-37 at typ, 6.77e-47 and 3.92e-47 at slow (on d5726b8, with the parameters
of ce0542d: worst 9.04e-33 and 6.11e-39, PRBS7 6.61e-43 to 1.01e-52; 356bf50's parameters carry the
blocks since ce0542d, the sampling window and the clock paths' fan-out, and which of them moved the worst
mix by some four decades was not separated). Before the doublet, 5 of 16 cases at typ missed 1e-12 at
both offsets (make stress on bdf38e6, model: worst 1.5e-9, the same mix; docs/failures.md, The threshold adaptation under the stress set),
and with the level loop before the class weighting the same set made 974 errors at typ.

### The logic's flow since the design review

The flow rows above are run 22's, the same as run 18's (the flow bench in `.ci/run`: `python3 flow/run_flow.py`, this landing's RTL,
routed and extracted, 5 % derate). Run 18's RTL differs from run 14's only in comments, and its flow gave run
14's figures but for the logic's power, whose traffic comes from the model's new typical parameters. Since commit
ed47deb the flow bench (flow/run_flow.py) times the slow corner with maximum RC and the fast one with minimum
RC (the kit's RC spread on the flow's extraction), checks that check_setup is clean, counts electrical
violations, and gives the logic's power. Since run 14 the setup repair makes no buffer insertion,
downsizing or load splitting (flow/config.mk, SETUP_MOVE_SEQUENCE) and may resize to another cell outline
(flow/run_flow.py, PLATFORM_OVERRIDES): with the stock moves it had put chains of 14 to 17 buf_1 in series on
the worst paths, and four netlists in a row missed setup at slow by 0.11 to 0.20 ns (docs/failures.md, The
flow's setup repair).

| figure | run 18 (756dc95; run 14, bdf38e6, the same but for power and CPU) | flow run of f82936b (run 11's RTL) | flow run of ed47deb |
|---|---|---|---|
| setup / hold at slow (maximum RC) | +0.0742 / +0.2961 ns | +0.0886 / +0.2984 ns | +0.0279 / +0.2757 ns |
| setup / hold at fast (minimum RC) | +1.6620 / +0.0968 ns | +1.5847 / +0.0926 ns | +1.6104 / +0.0974 ns |
| route violations | 0 | 0 | 0 |
| check_setup_issues | 0 | 0 | 0 |
| electrical_violations (slow + fast + finish report) | 0 | 0 | 3: one max-fanout violation, fanout5132/X (8 loads and 4 antenna diodes added after detailed routing), at each |
| hold buffers | 440 | 392 | 360 |
| clock tree insertion delay at slow / fast | 0.936 to 1.217 / 0.410 to 0.537 ns | 0.933 to 1.220 / 0.410 to 0.532 ns | 0.816 to 1.083 / 0.362 to 0.477 ns |
| logic_power_mw, typical library, VCD of 2000 words of traffic on the model | 111.77 mW (99.9 % of register outputs and inputs annotated; run 14: 111.80) | 108.39 mW | 101.7 mW |
| vectorless power at slow / fast | 83.2 / 127.2 mW | 80.8 / 123.6 mW | 77.1 / 118.0 mW |
| cells, area | 16449, 3.07e5 um^2 | 15935, 2.94e5 um^2 | 14774, 2.75e5 um^2 |
| CPU | 3757 s (flow_cpu_s: stock flow 3688, timing 23, power 46; run 14: 4234 s) | 8227 s, shared machine | 7909 s, shared machine |

The worst setup paths at slow on this RTL run from the sequencer's state into the level loop's level
estimates (u_seq.state[2] to u_lv.lvl_flat[4], +0.074 ns; a report of every endpoint's worst path on the
block of `make flow` on the same tree, OpenSTA at the slow library with the flow's slow-corner parasitics):
the place to pipeline when the logic grows. The loop filter and the sequencer's lost decode, the worst
after the repair's change, were restructured with the same function and latency (docs/logic.md, Changes). The flow places on 2 threads and runs the clock tree, global and
detailed routing on 8 (ROUTE_THREADS). The q inputs' delays come from cmos_dmx14's measured clock-to-q
(0.198 to 0.492 ns over the four corners), the control pins' loads from code_pins_tb_tran (2.2 to 209.8 fF,
plus an estimated 22 fF of route), both schematic, in flow/constraint.sdc.
The logic's 111.77 mW at typ is 5.6 pJ/bit at 20 Gb/s beside the slice's 11.47 pJ/bit (run 22): 17.1 pJ/bit
with the logic, against the energy row's 18 pJ/bit, which counts the slice's transistors only.

## Tools and set-up

The project needs, on the machine:
- **signoff**, the project's sign-off command (`signoff help`). `make test` runs `signoff run` on every
  configuration in `signoff/` (`lavrel.toml`, the slice; `pi.toml`, the drawn data PI), with the project's
  unit tests (pytest), the logic's own benches (`make logic`) and `pi.toml` beside the slice's sign-off,
  each into its own log under `build/test/` that is printed when it ends; it fails if any of them fails.
  Only a last line of
  **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on the list in
  `signoff/pending`, which `make test` prints at its end.
- ngspice 45 with OSDI, and the IHP SG13G2 kit under `$PDK_ROOT` (`$PDK_ROOT/ihp-sg13g2`).
- Verilator 5 and Icarus Verilog (the model and the logic), Yosys with `read_slang` and OpenROAD with the
  stock flow under `$FLOW_HOME` (the logic's flow), KLayout's Python module, magic and netgen (the PI layout).
- Python 3 with NumPy and pytest (`.ci/run` installs them and KLayout's module from PyPI); Matplotlib for
  the plots of `make train` and `make jtol` only.

On a fresh machine, these two commands do all the set-up and the work:

    bash .ci/run           # installs what the checks use, then make test: unit tests, the logic's benches,
                           # signoff run on every configuration, then the open list
    make lane              # PRBS7 PAM4 through channel and the whole transistor receiver, typ corner

`make lane CORNER=slow` (or slow_cold, fast) runs the lane at another corner.

`.ci/run` installs what the checks use (apt and pip packages) and calls `make test`; it passes with an
empty HOME. `make help` lists the other targets: `budget` (link and jitter budget), `train SEED=3` (the
logic trained on the model, with its trace plot), `drift`, `jtol` (jitter tolerance against frequency,
recorded in `docs/jtol_typ.csv`), `stress` (the threshold adaptation under the project's stress set at typ
and slow, recorded in `docs/stress.md`), `model`, `model_case CORNER=typ` (or slow: the model's committed
parameters in `tests/cases/`), `logic`, `reset`, `flow`, `layout`, `pi`, `channel`, `datasheet`.

## What the runs cost

Run 26, the `.ci/run` of commit f505e55 on a clean clone with an empty HOME, on an 8-core machine with no
other work: green (`SIGNOFF OPEN` for lavrel: 31 of 33 rows met, the two open ones logic_recovery and
logic_loss_flagged; faults 3 of 3; `SIGNOFF PASS` for pi), 1 h 15 min 29 s of wall time and 32,801 CPU s
(user 32,589, system 212; `/usr/bin/time`), over the 60 minutes: the spec step of `signoff run` 4106 s and
its faults 419 s; lane 2796.0 / 2529.7 / 3242.1 / 3259.9 s at typ / slow / slow_cold / fast (every corner
whole at 4 ps), model 349 / 356 / 358 / 376 s, drift 1022 / 971 / 982 / 1136 s, slicer_mc 1174 s in all
(29.3 s a sample), slicer_range 3254 s in all (120 samples, 27.1 s a sample; new in this run), logic 80 s,
flow 5804 s (`flow_cpu_s`), pytest 298 tests in 44 min 51 s (at nice 10 beside the sign-off), pi.toml's
spec step 334 s. The same benches took 28 to 71 % more CPU seconds than in run 25 (lane 2089.6 / 1869.2 /
2445.7 / 2537.4 s, drift 689 / 663 / 659 / 751 s, flow 3393 s) with the same figures: the machine, not the
design (the lane at typ alone on an idle machine, the same netlists: 2866.3 CPU s, 0 errors; docs/failures.md,
Run 26).
The flow started 34 minutes into the spec step, behind drift, and ran beside slicer_range's samples and the
last two lanes until 68 minutes in.

Run 22, the `.ci/run` of commit d5726b8 on a clean clone with an empty HOME, on an 8-core machine with no
other work: green (`SIGNOFF OPEN` for lavrel: 30 of 32 rows met, the two open ones logic_recovery and
logic_loss_flagged, which the logic bench does not yet print; faults 3 of 3; `SIGNOFF PASS` for pi),
46 min 57 s of wall time and 18,694 CPU s (user 18,500, system 193; `/usr/bin/time`), the spec step of
`signoff run` 2616 s and its faults 197 s; lane 2025 / 1786 / 2301 / 2404 s (fast at a 4 ps largest step:
40.1 CPU minutes, `signoff/pending`, lane_cpu), model 245 / 264 / 254 / 260 s, drift 470 / 469 / 464 / 476 s,
slicer_mc 936 s in all, logic 57 s, flow 3331 s, pytest 224 tests in 25 min 14 s, pi.toml's spec step
231 s. Run 21 (5a92e1a, the same design but slicer_mc's dmx12 loads) ended SIGNOFF FAIL only at slicer_mc's
slow_cold sample 2 (docs/failures.md, Run 21), in 47 min 14 s. Run 20, the `.ci/run` of commit 5d10929:
green (`SIGNOFF OPEN`, 29 of 32 rows met, soa_vbc then unmet), 1 h 3 min 44 s of wall time and 21,765 CPU s;
lane 2236 / 2011 / 2659 / 3307 s (the fast lane at 3 ps, 55 CPU minutes after some 5 minutes of block
steps, set the wall time), model 234 / 243 / 246 / 255 s, drift 530 / 510 / 503 / 537 s, slicer_mc 1171 s
in all, logic 59 s, flow 3835 s, pytest 224 tests in 24 min 0 s, pi.toml's spec step 236 s. Run 18, the `.ci/run` of commit 756dc95 on a clean clone with an empty HOME, on an 8-core machine with no
other work: green (`SIGNOFF OPEN` for lavrel: 28 of 32 rows met, the four open ones soa_vce and soa_vbc,
which the lane does not yet print, and logic_recovery and logic_loss_flagged, which the logic bench does not
yet print; faults 3 of 3; `SIGNOFF PASS` for pi), 57 min 27 s of wall time and 20,434 CPU s (user 20,216,
system 217; `/usr/bin/time`), the spec step of `signoff run` 3195 s and its faults 247 s. CPU seconds below
are the benches' own figures (each ngspice run on one thread; the lane's transient alone as `lane_cpu_s`).
Run 19 (7987a72, the same benches and figures): green, 55 min 31 s of wall time and 19,834 CPU s (user 19,634,
system 199), the spec step 3110 s and its faults 217 s; lane 2070 / 1828 / 2417 / 2869 s, model 251 / 254 /
247 / 268 s, drift 475 / 446 / 452 / 468 s, slicer_mc 974 s in all, logic 56 s, flow 3599 s, pytest 205
tests in 22 min 17 s, pi.toml's spec step 242 s. Runs 7 and 11 ran on slower machines than runs 14 and 18, so their figures are not comparable with those
two runs' as a measure of the design:

| bench | run 18 (756dc95), CPU per corner (typ / slow / slow_cold / fast) | run 14 (bdf38e6) | run 11 (c260ae0, loaded) | note |
|---|---|---|---|---|
| lane, transient (48.9 ns, 320 compared symbols from 13.7 ns, 4 ps largest step; 3 ps at fast until run 20) | 2162 / 1919 / 2434 / 2954 s (run 20: 2236 / 2011 / 2659 / 3307 s; run 22, fast at 4 ps: 2025 / 1786 / 2301 / 2404 s) | 2038 / 1787 / 2271 / 2758 s (45.7 ns) | 3448 / 3112 / 4012 / 5146 s | fast over the 40 CPU minutes asked (`signoff/pending`, lane_cpu) |
| pi (64 codes, one transient) | 55 / 58 / 62 / 66 s (ngspice) | 56 / 56 / 65 / 74 s | 143 / 140 / 166 / 192 s | |
| model | 225 / 236 / 236 / 260 s (`cpu_s_total`) | 206 / 207 / 207 / 221 s | 456 / 474 / 462 / 490 s | |
| drift | 472 / 447 / 443 / 483 s (`cpu_s_total`) | 407 / 394 / 391 / 412 s | 881 / 834 / 836 / 901 s | four block sets a corner |
| slicer_mc | 22.8 to 28.3 s a sample (10 samples a corner; 1016 s in all) | 14.5 to 22.4 s a sample (687 s) | 31 to 47 s a sample | the tdac's units of ten devices since run 14 |
| logic | 58 s (no corners) | 62 s | 121 s | 14 cases |
| flow | 3757 s (no corners, `flow_cpu_s`) | 4234 s | 7416 s | |
| unit tests (pytest), beside the sign-off at nice 10 | 205 tests, 22 min 17 s of wall time | 204 tests, 20 min 56 s | 187 tests, 42 min 52 s | |
| `signoff/pi.toml`, beside it | spec step 229 s of wall time, SIGNOFF PASS | 242 s | 601 s | |

Records made outside CI, on commit d5726b8 (model; the committed parameters of ce0542d, the same tables as
on 3df16ad and 6745d24): `make stress JOBS=8` 502 CPU s for its 68 runs (on a quiet machine), `make jtol
JOBS=2` for its ten (frequency, offset) pairs beside run 22 (its CPU not read; 610 CPU s with JOBS=6 on
3df16ad: the sum of its runs, each from its own rusage since 6221397; docs/failures.md, The CPU of make
stress and make jtol with several jobs), `make train SEED=3` under a minute.

Run 9 (the `.ci/run` of 580aac2, before the energy savings) ended SIGNOFF FAIL: its lane at fast hit the
bench's 120-minute time-out after a stop at 4 ps (docs/failures.md, Run 9); from then until run 20 fast ran
at 3 ps from the start (run 20's lane at fast 3307 CPU s, run 18's 2954); since the slicer clock level fast
tries 4 ps first, as the other corners do, and runs 21 and 22 ran the whole lane at 4 ps (2439 and 2404 CPU s).

signoff run takes its jobs in the order of the locked rows (lane, pi, slicer_mc, model, drift, logic,
reset, flow), and the faults follow the whole spec check. `make test` runs the unit tests, the logic's
benches and `signoff/pi.toml` beside the slice's sign-off, the lane tries 4 ps and then 3 ps at every
corner, and the lane's transient asks for its core (nice -5). On 2 cores the whole run would need some three and a half hours of
wall time (an estimate from these figures, not a run): more than CI's 120 minutes, so a 2-core machine runs
one bench at one corner (`signoff sim signoff/lavrel.toml BENCH --corner C`).

## Block currents

From the lane at typ (`lane_vcc_ma`, `lane_vdd_ma`: the whole slice) and from the block benches at typ
(schematic, typ; the 5 GHz ckbuf row at commit 9f7145b, the other ckbuf and the dmx12 rows at commit 7b9f7f0, the
others before or at commit 45924bc and not rerun since, unless the row names its commit), or the block's header where a bench does not print a current.

| block | count | vcc mA each | source |
|---|---|---|---|
| term (common-mode divider) | 1 | 0.5 | header of spice/term.sp |
| ctle (2 mA a side) | 1 | 3.93 | bench ctle_tb_ac, commit 1cbf051 (7.85 before) |
| slicer with its tdac | 9 | 2.66 | bench slicer_tb_tran |
| pi with its limiting buffer and pidac (half LSB) | 2 | 3.14 (+0.64 from vdd) | bench pi, commit 273c5b6 (4.21 + 1.30 before) |
| ckbuf at 5 GHz (ls=1: the slicer clock level; m_pd 13, on xckb_e 10) | 3 | 2.87 | bench ckbuf_tb_tran (the top's clock chain and fan-outs; the 5 GHz dut is xckb_de), commit 9f7145b; xckb_e some 0.3 mA less, not benched alone |
| ckbuf at 2.5 GHz (m_pd 11) | 2 | 2.27 | bench ckbuf_tb_tran, commit 7b9f7f0 |
| ckbuf at 1.25 GHz (m_pd 12) | 2 | 2.37 | bench ckbuf_tb_tran, commit 7b9f7f0 |
| div2 (div2 #1) | 1 | 1.8 | bench div2_tb_tran |
| div2i (div2 #2: div2 without the master's followers) | 1 | 1.38 | bench div2_tb_tran (xdiv_d, 2.5 GHz), commit 97b375f |
| dmx12, first level (n_latch=2) | 7 | 0.98 | bench dmx12_tb_tran (l1_ivcc_ma), commit 7b9f7f0 |
| dmx12, second level (n_latch=1) | 14 | 0.49 | bench dmx12_tb_tran (l2_ivcc_ma), commit 7b9f7f0 |
| gray (half current, lifted lower pairs) | 2 | 1.75 (+ 0.12 drawn through its inputs from the slicer loads: 1.87 in all) | bench gray_tb_tran (ivcc_ma, iin_ma), commit 87d525e, inputs driven as slicer outputs (1.87 from the vcc pin before the lift) |
| cml2cmos (level drops by kind: data lvl=1, clock lvl=2) | 32 | 0.276 data, 0.273 clock (+0.197 from vdd, data) | bench cml2cmos_tb_tran, commit 1fc420a |
| bias (vbt helper and pull 1.2 mA, vbn 1 mA; vdd: the 2 mA vbn diode, and about 0.04 mA of vbn's start booster) | 1 | about 2.5 | header of spice/bias.sp |

The whole slice in the lane at typ: 83.37 mA from vcc and 17.53 mA from vdd (slow 79.24 / 16.04 mA,
slow_cold 80.89 / 15.88 mA, fast 85.97 / 19.04 mA; run 22, schematic), 229.5 mW at typ against the 360 mW
of the energy row (91.4 mA from vcc and 18.1 mA from vdd in run 9, before the energy savings).

## Pins of `lavrel_rx`

| pins | dir | what |
|---|---|---|
| `padp padn` | in | line from the channel, 50 ohm per side on chip; DC-coupled: the bench transmitter drives the line about the receiver's own input common mode, which the lane measures at its corner (1.77 to 1.98 V over the corners in run 19; 1.87 to 2.08 V from term_tb_ac on 094c090, the term's common mode raised to 0.79 vcc, the lane not yet run on it) |
| `ckip ckin ckqp ckqn` | in | I and Q at 5 GHz, differential, Q lagging I by 90 deg: sines of 150 mV peak per side about 1.7 V, each side behind 50 ohm (the drive of bench pi). The PI figures (INL, smallest step) hold for that drive; a square drive with fast edges gives a larger INL |
| `iref` | in | 100 uA into the pin |
| `boost0 boost1` | in | CTLE boost, CMOS 1.2 V levels |
| `dsi dsq dwi0..5 dwq0..5` | in | data PI code bits (table `tables/pi_codes.hex`) |
| `esi esq ewi0..5 ewq0..5` | in | edge PI code bits (data code + 16) |
| `th<s>_0..6` | in | threshold codes of the nine slicers `e0 e1 e2 ee er o0 o1 o2 oe`, offset binary, 64 = zero |
| `q0..q111` | out | word: `q[16 s + j]` is bit j (0 the oldest) of stream s (even msb, even lsb, odd msb, odd lsb, even edge, odd edge, error) |
| `ckw` | out | 312.5 MHz word clock |
| `vcc vdd vss` | supply | 2.5 V CML, 1.2 V CMOS, ground |

The logic's pins and registers are in `docs/logic.md`; the model's in `model/README.md`.

## Where things are

- `spice/`: one leaf block a file (the 14 cells of `signoff/lavrel.toml`), and the generated top level
  `lavrel_rx.sp` with its generator `lavrel_rx.py`. The bias block has one port beyond the block list,
  `vbp` (last), the PI DACs' own gate line.
- `channel/`: the project's own coupled RLGC model of a package route and trace, and its check.
- `benches/`: block benches, the bench transmitter (`txgen.py`), the lane (`lane.py`), the eye measurement
  (`eye.py`), the model's benches (`model_*.py`), the slicer mismatch bench (`slicer_mc.py`), behavioural
  stand-ins for debugging only (`standins/`).
- `rtl/`, `tb/logic/`, `flow/`: the logic, its benches and its OpenROAD flow; `docs/logic.md`.
- `model/`, `tb/model/`: the real-number model and its benches.
- `layout/`: the data PI drawn by script from the kit's PCells; `signoff/pi.toml` checks it.
- `budget/`: the link and jitter budget (`make budget`).
- `tables/`: the one PI weight table and its generator.
- `signoff/`: the configurations, the locked limits (copied unchanged), `pending`.
- `docs/`: the block list and interfaces, the logic, design failures, the datasheet, plots, each remade by
  a make target with its title (layout_pi.png: its PNG comment) naming the commit it was made on:
  channel_loss.png (`make channel_png`), eye_frontend_typ.png (`make eye_png`, the front end alone from the
  block set of run 26's lane at typ, the .ci/run of f505e55, schematic), train_trace_typ.png (`make train SEED=3`,
  model), jtol_typ.csv, jtol_slow.csv, jtf.csv and jtol_typ.png (`make jtol`, model), loop_dither.csv (`make
  dither`, model), lane_scan_typ and lane_scan_slow (`make lane_scan`, two parts a corner, schematic and
  model), layout_pi.png (`make layout_png`, the drawn PI), stress.md (`make stress`, model). The model plots
  and records run on the committed parameters (`tests/cases/model_typ`, and `model_slow` for the stress set,
  the jitter tolerance and the dither), which `make model_case` wrote on commit 356bf50 (committed in
  deaad04); the lanes and model benches of a signoff run use parameters measured at their own corner.
- `tests/`: tests of the project's own measurements and generators; `tests/cases/` the model's committed
  parameters (typ for the logic bench and the plots, typ and slow for the stress set) and the stress set's
  case list, `tests/faults/` the planted faults.

## Limitations

- **The lane is a 320-symbol transient from a power-up**: it shows no error rate, and it compares the
  words from 13.7 ns on (benches/lane.py, T_VALID), whose symbols reach the slicers from 9.5 to 12.1 ns
  (eye_window_start_ns over the corners in run 18), where vbn is within 1 % (3.7 to 7.2 ns after the supply
  ramp with its start booster: bias_tb_start on ce0542d, schematic). No word that leaves the slice before
  13.7 ns is compared.
- **The error slicer's range is offset, not widened**: er's tdac carries a fixed +26 LSB, the outer data
  slicers' +-24 LSB (spice/lavrel_rx.py, TDAC_OFFSET_UNITS), so er reaches the -1, +1 and +3 levels, and the
  logic takes -3's threshold by the front end's symmetry; threshold_error is met with 2.0 to 3.4 mV to spare
  (7.36 / 7.62 / 6.59 / 7.97 mV, worst of ten samples, at typ / slow / slow_cold / fast in run 18). Under
  other draws of the kit's mismatch than slicer_mc's ten, 1 or 2 chips of ten could not reach the -1 level
  with er at slow_cold, so the logic would not train (`signoff/pending`, er_range_mismatch).
- **The link's supervision restarts training from offset calibration** (docs/logic.md, Supervision): a
  far end must keep the line quiet again until tx_ready rises, as at a cold start; a loss of signal is
  flagged 512 to 772 words (1.6 to 2.5 us) after the line falls quiet, a loss of lock some 1000 to 1540
  words after it (tb/logic and the logic bench on the model, typical parameters).
- **The logic's flow meets setup at slow by 0.074 ns with maximum RC** (run 18, as in run 14; 0.028 ns in
  the flow run of ed47deb, 0.197 ns on nominal RC in runs 5 to 7): a small change of the logic can move it
  either way; the worst path runs from the sequencer's state into the level loop's estimates (u_seq.state[2]
  to u_lv.lvl_flat[4], on run 14's RTL, from which run 18's differs only in comments).
- **The logic's power is not in the energy row**: 111.77 mW at typ (routed netlist, typical library, traffic
  on the model; runs 18, 20 and 22), 5.6 pJ/bit, which with the slice's 11.47 pJ/bit (run 22) gives 17.1 pJ/bit.
- **Known block shortfalls** (block benches and the lane, schematic; each in `signoff/pending` with its
  run): the slicer clock level, which keeps the slicers' clock switches under 0.4 V of forward bias at typ
  and slow (0.382 / 0.395 V in the lane, run 22: the margin at slow, at the edge ckbuf's pull-down pair, is
  5.5 mV, and the figure moves some 5 mV with the trained PI codes), puts the slicers' tails at 0.629 V and
  div2 #1's at 0.575 V at slow_cold (slicer_tb_tran and div2_tb_tran on 9f7145b; 0.636 and 0.598 V in run
  22's lane; slicer_tail_vbc; outside the row, where the same bias injects picoamps); its settled clock
  swing is 146 mV per side at fast (ckbuf_tb_tran on 9f7145b); the cml2cmos comparator's
  tail keeps only 77 mV of VDS at slow_cold (cml2cmos_tb_tran on 1fc420a); vbn is one line for all tdacs and cml2cmos tails; the CTLE's
  output pole sits above 60 GHz; the 5 GHz ckbuf's edges are 27.3 ps at slow into its real fan-out (ckbuf_tb_tran on 9f7145b; 25 ps
  asked); the pi bench loads the PI with one ckbuf and cmim, not its real fan-out; the termination follows
  the kit's rppd spread, 90 to 110 ohm, with no trim; the model's committed parameters
  (`tests/cases/model_typ`, `model_slow`) predate run 20's and this landing's blocks. The attempts at each
  are in `docs/failures.md`.
- **Device limits**: the lane prints the largest VCE and forward base-collector bias of its 1302 npn13G2
  over the compared symbols, each with its device (`benches/lane_soa.py`); the block benches print theirs
  for each instance kind of the top (the cml2cmos data and clock kinds, both dmx12 levels, the three ckbuf
  speeds, div2 and div2i). The CTLE's input pair is benched under runs of 256 equal outer symbols
  (`frontend_longrun`, no row yet; schematic, on 094c090): at most 1.486 V of VCE at fast with the
  termination's common mode at 0.79 vcc (1.582 V at 0.76 vcc, on 2315f57).
- **The lane is costly**: 32 to 41 CPU minutes a corner for 320 symbols in run 22 (34 to 55 in run 20, fast then at a 3 ps step; 42 to 63 in run 7 on a slower machine); of each solver iteration the 28
  CMOS 1:4 demultiplexers (2464 PSP devices) take some 40 %.
- Every open item, with its figure and reason, is in `signoff/pending`.
