# Lavrel: a 20 Gb/s PAM4 receive slice in IHP SG13G2

Lavrel is the receive slice of one 20 Gb/s port of a network switch or retimer: PAM4 at 10 GBd, from the
pad to a parallel word, in IHP SG13G2. Its data path is npn13G2 current-mode logic on a 2.5 V supply
(`vcc`); bias, demultiplexing and control are sg13_lv CMOS on 1.2 V (`vdd`). It terminates the line in
50 ohm per side, equalises a lossy package route and trace with a one-stage CTLE, samples at half rate
(5 GHz, I and Q from the host's PLL, rotated by two phase interpolators) with nine threshold-trimmed CML
slicers, Gray-decodes, and demultiplexes 1:16 to a 112-bit CMOS word at 312.5 MHz. The logic that
completes the word, recovers the clock and trains the thresholds, and its real-number model, are not
built yet (see `signoff/pending`).

```
 channel   term    ctle        slicers (CML master-slave)        gray      CML 1:4     CML->CMOS  CMOS 1:4
 padp/n -> [50R] -> [CTLE] -+-> even: d0 d1 d2 (+tdac each) ----> [gray] -> msb,lsb --+-> 3x dmx12 -> cml2cmos -> cmos_dmx14 -> q[111:0]
                            |   even: edge, error (roaming)  ---------------> edge,err-+   (7 streams at 5 Gb/s -> 28 at 1.25 Gb/s -> 112 at 312.5 Mb/s)
                            +-> odd:  d0 d1 d2, edge (+tdac) ---> [gray] -> msb,lsb,edge
 ckI/ckQ -> [pi + lbuf] data -> ckbuf -> ckd 5 GHz -> slicers; div2 -> 2.5 GHz (master: even group, slave: odd group) -> div2 -> 1.25 GHz -> cml2cmos -> cmos_ckdiv -> ckw 312.5 MHz
 ckI/ckQ -> [pi + lbuf] edge -> ckbuf -> cke (16 codes = 90 deg after ckd) -> edge slicers     (pidac sets each PI's weights)
```

## Results

The lane completes at no corner yet (see Limitations), so no row of the lane is met, `prbs_typical`
included. What stands is block by block.

| row | limit | figure | corner | source | run |
|---|---|---|---|---|---|
| prbs_typical | 0 errors | none: the lane does not complete | typ | schematic | `make lane` |
| prbs_every_corner | 0 errors | none | all | schematic | `make test` |
| prbs_symbols | >= 300 | none | all | schematic | `make test` |
| eye_height | >= 60 mV | none from the lane; front end alone 170 / 180 / 181 / 168 mV | typ / slow / slow_cold / fast | schematic | `signoff sim signoff/lavrel.toml frontend_tb_eye --corner C` |
| eye_width | >= 0.25 UI | none from the lane; the lane's front-end step alone 0.58 UI | typ | schematic | `signoff sim signoff/lavrel.toml lane --corner typ`, commit 3af0dda |
| energy | <= 18 pJ/bit | none from the lane; planned 14.5 pJ/bit (docs/interfaces.md) | typ | plan | none |
| pi_inl | <= 15 deg | 3.09 / 3.68 / 3.81 / 1.89 deg | typ / slow / slow_cold / fast | schematic | `signoff sim signoff/lavrel.toml pi --corner C` |
| pi_monotonic | > 0 deg | smallest step 4.38 / 4.21 / 4.14 / 4.75 deg | typ / slow / slow_cold / fast | schematic | `signoff sim signoff/lavrel.toml pi --corner C` |

The block figures are from runs of this session on the sources of this landing (`signoff sim`, one bench at
one corner); `make test` reruns all of them. Every other row of the specification needs the logic or the
real-number model and is listed, with its reason, in `signoff/pending`.

Every figure is from ngspice on the blocks' schematics with estimated wire loads (no block is drawn yet),
at the corner named, in the run named. A transient run proves no low error rate: the lane compares the
number of symbols given, and ngspice's devices are noiseless in a transient.

## Tools and set-up

The project needs, on the machine:
- **signoff**, the project's sign-off command (`signoff help`). `make test` runs `signoff run` on every
  configuration in `signoff/`; only a last line of **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that
  everything that failed is on the list in `signoff/pending`.
- ngspice 45 with OSDI, and the IHP SG13G2 kit under `$PDK_ROOT` (`$PDK_ROOT/ihp-sg13g2`).
- Python 3 with NumPy and pytest (`.ci/run` installs them from PyPI).

On a fresh machine, these two commands do all the set-up and the work:

    make lane              # PRBS7 PAM4 through channel and the whole transistor receiver, typ corner
    make lane CORNER=slow  # or slow_cold, fast
    make test              # unit tests, signoff run on every configuration, then the open list

`.ci/run` installs what the checks use and calls `make test`; it passes with an empty HOME.
`make help` lists the other targets; those not built yet (`budget`, `train`, `drift`, `jtol`, `layout`,
`datasheet`) fail and say so.

## What a lane costs

Not known yet for a whole lane, because its transient does not start. Debug runs of this session (the
lane's deck at typ started from a power-up with `uic`, which the lane no longer uses) simulated the whole
receiver at about 100 CPU seconds per nanosecond with steps of 1.9 ps or 5 ps: some 10 CPU seconds a
PAM4 symbol, ten times the cost that was planned. Of each solver iteration (about 45 ms), the 28 CMOS
1:4 demultiplexers (2464 PSP devices) take nearly half. A 10-word lane (320 symbols, about 45 ns) would
then cost about 25 CPU minutes a corner. The steps before the lane cost about 4 CPU minutes a corner
(front end AC and one transient, the threshold fit, two PI runs). The block benches of
`signoff/lavrel.toml` cost about 95 CPU minutes over the four corners (runs of this session, `/usr/bin/time`
around each `signoff sim`); `signoff run` runs only the benches that a row uses (lane and pi), so they do
not weigh on CI. `.ci/run` on a clean clone of commit 84a50b8 took 1940 CPU seconds and 5 min 37 s on 8
cores, with the lane failing early at every corner: a lane that runs will cost far more.


## Block currents

From the block benches at typ (schematic), or the block's header where a bench does not print a current.

| block | count | vcc mA each | source |
|---|---|---|---|
| term (common-mode divider) | 1 | 0.5 | header of spice/term.sp |
| ctle | 1 | 7.9 | bench ctle_tb_ac |
| slicer with its tdac | 9 | 2.66 | bench slicer_tb_tran |
| pi with its limiting buffer and pidac | 2 | 4.3 (+1.3 from vdd) | bench pi |
| ckbuf | 7 | 2.8 | bench ckbuf_tb_tran |
| div2 | 2 | 1.8 | bench div2_tb_tran |
| dmx12 | 21 | 1.0 | bench dmx12_tb_tran |
| gray | 2 | 2.8 | bench gray_tb_tran |
| cml2cmos | 32 | 0.26 (+ about 0.5 from vdd) | bench cml2cmos_tb_tran |

About 100 mA from vcc (250 mW) and some 25 mA from vdd; the lane, once it runs, measures both.

## Pins of `lavrel_rx`

| pins | dir | what |
|---|---|---|
| `padp padn` | in | line from the channel, 50 ohm per side on chip, AC-coupled at the transmitter |
| `ckip ckin ckqp ckqn` | in | I and Q at 5 GHz, differential, common mode 1.7 V, Q lagging I by 90 deg |
| `iref` | in | 100 uA into the pin |
| `boost0 boost1` | in | CTLE boost, CMOS 1.2 V levels |
| `dsi dsq dwi0..5 dwq0..5` | in | data PI code bits (table `tables/pi_codes.hex`) |
| `esi esq ewi0..5 ewq0..5` | in | edge PI code bits (data code + 16) |
| `th<s>_0..6` | in | threshold codes of the nine slicers `e0 e1 e2 ee er o0 o1 o2 oe`, offset binary, 64 = zero |
| `q0..q111` | out | word: `q[16 s + j]` is bit j (0 the oldest) of stream s (even msb, even lsb, odd msb, odd lsb, even edge, odd edge, error) |
| `ckw` | out | 312.5 MHz word clock |
| `vcc vdd vss` | supply | 2.5 V CML, 1.2 V CMOS, ground |

## Where things are

- `spice/`: one leaf block a file (the 14 cells of `signoff/lavrel.toml`), and the generated top level
  `lavrel_rx.sp` with its generator `lavrel_rx.py`.
- `channel/`: the project's own coupled RLGC model of a package route and trace, and its check.
- `benches/`: block benches, the bench transmitter (`txgen.py`), the lane (`lane.py`), the eye measurement
  (`eye.py`), behavioural stand-ins for debugging only (`standins/`).
- `tables/`: the one PI weight table and its generator.
- `signoff/`: the configuration, the locked limits (copied unchanged), `pending`.
- `docs/`: the block list and interfaces, design failures, plots.
- `tests/`: tests of the project's own measurements and generators.

## Limitations

- **The lane does not complete.** At commit 84a50b8 (`.ci/run` on a clean clone) its threshold step stopped
  with "timestep too small" at typ, slow and slow_cold (the slicer and tdac bench it calls is being reworked:
  a holding slave latch left at its metastable point rang and snapped during the slow ramp), and at fast the
  front-end step was stopped by a solver warning that the script took for a failure (fixed since). Past those
  steps, the whole receiver's operating point does not converge in ngspice 45: the
  npn13G2's self-heating gives NaN in the first iterations and gmin and source stepping fail. Parts of it
  converge (front end, both PIs, clock buffers, slicers, gray, dividers: about 20 s at typ) once the I/Q
  clocks are away from a zero crossing at t = 0; adding the tdacs or the dmx12 tree fails, even with every
  latch and clock held. A power-up from zero (`uic`) is no way round: the kit's PSP gates start
  uncharged and pull the bias line vbn from 0.56 V to 0.23 V, and vbn (16 pF of tdac gates fed by 50 uA)
  then needs hundreds of nanoseconds. The lane script chooses the data eye's phase so that both clocks are
  45 degrees from a zero crossing at t = 0, holds the latches and clocks while it solves, and bounds the
  solver by count; it fails plainly when the operating point is not found. docs/failures.md has the steps.
- **A lane costs about ten times what was planned** (see What a lane costs).
- **Known block shortfalls** (block benches, schematic): the cml2cmos tail's VCE reaches 1.70 V at fast with
  an L1 input (limit 1.6 V); ckbuf edges are 30 ps at slow (header: 25 ps); tail base-collector bias of
  ckbuf, gray and div2 reaches 0.41 to 0.47 V at slow_cold (the 0.4 V rule of the interface page is for the
  signal path); the termination follows the kit's rppd spread, 90 to 110 ohm, with no trim.
- **Slicer:** the base-collector bias of the master's input-side clock switches is 0.52 to 0.54 V with
  +-300 mV at the input (limit 0.4 V), a consequence of the interface levels (L2 clock high against a data
  common mode of vcc - 0.3 V); slicer B, near +190 mV, has a dynamic offset of 2 to 3 mV and misses a 2 mV
  overdrive at typ (`signoff sim signoff/lavrel.toml slicer_tb_tran --corner C`, schematic).
  The tdac range now covers the outer thresholds: LSB 4.44 / 4.68 / 4.10 / 4.35 mV and code 0 to 127 from
  -284 to +280 mV at typ, -263 to +259 mV at slow_cold (`signoff sim signoff/lavrel.toml slicer_tb_dc
  --corner C`, schematic; typ rerun at the commit that removed the tdac's unused `vcc` port).
- **No logic, model, budget, training, layout or faults yet**: see `signoff/pending`.
