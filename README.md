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

RESULTS_TABLE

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

LANE_COST

## Block currents

CURRENTS_TABLE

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

LIMITATIONS
