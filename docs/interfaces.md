# Lavrel receive slice: interfaces between blocks

What every block may assume of its neighbours. The ports and the PAM4, PRBS, PI and stream conventions
are those of the project's block list (`docs/blocks.md`); this page adds levels, bias, currents and timing.
Each block's header says how it meets these; the block benches prove it at each corner.

## Supplies and device limits
- `vcc` 2.5 V (2.375 to 2.625) for npn13G2 CML; `vdd` 1.2 V (1.14 to 1.26) for sg13_lv CMOS; `vss` 0 V.
- No sg13_lv device sees more than 1.32 V between any two terminals: an NMOS that sinks current from a
  node of the 2.5 V domain does so through an npn13G2 cascode whose base sits at `vdd`.
- No npn13G2 saturates: base-collector forward bias at most 0.4 V at `typ` and `slow` (110 C), the
  specification's device-limit row over the lane. At `slow_cold` (-20 C, VBE about 0.94 V at 1 mA), where
  the same bias injects picoamps, the aim is the same; the slicers' tails under the slicer clock level
  and some devices in the clock path exceed it there (signoff/pending, slicer_tail_vbc). VCE of any
  npn13G2 at most 1.6 V (its model's vce_max).

## CML levels
| level | used by | high | low (per side) | made by |
|---|---|---|---|---|
| L1, data | slicer outputs, gray in/out, dmx12 d and q | `vcc` | `vcc` - 0.25 V | rppd loads to `vcc` |
| L2, clock | pi outputs, ckbuf in/out, dmx12 ck, div2 ck/out/oq | `vcc` - VBE | `vcc` - VBE - 0.25 V | an emitter follower after an L1 stage |
| slicer clock | the 5 GHz ckbuf outputs (`ls=1`): slicer ck, div2 #1 ck | `vcc` - VBE - 0.2 V | 140 to 190 mV below its high | an emitter follower after an L1 stage whose loads hang 0.2 V below `vcc` |
| front end | ctle outputs = slicer data inputs | common mode `vcc` - 0.25 to `vcc` - 0.35 V, linear | | ctle loads |

- Swing is 250 mV per side (500 mVppd differential) nominal; at least 200 mV per side at every corner;
  the slicer clock at least 140 mV per side settled (its clock pairs are fully steered by 100 mV).
- The slicer clock level: the slicer master's input-side clock switches have their collectors on the
  input pair's emitters, one VBE below the data; at L2 their forward base-collector bias reached 0.575 V
  in the lane. The 5 GHz ckbufs (spice/ckbuf.sp, `ls=1`) hang their loads 0.2 V below `vcc` and run their
  followers' standing tails at 0.4 mA (a larger high-side VBE); the pull-down pair's bias (the L2 input's
  high against the output's low) is the shift plus the internal swing (125 mV) plus the falling edge's
  undershoot, so each of the three carries the pull-down tail that its own load needs (13 units on the data
  clocks, 10 on the edge clock).
- A block input that takes L1 or L2 works over the other corners' levels too (VBE moves by about
  +-0.1 V between -20 and 110 C).
- `cml2cmos` takes one CML level per instance, set by its instance parameter `lvl`: `lvl=1` for L1 (the
  data converters, on the second-level dmx12 outputs), `lvl=2` for L2 (the clock converters, on the 1.25 GHz
  ckbufs' outputs); at least 150 mV per side; it gives a 0 to `vdd` CMOS output. The level chooses the
  block's fixed drops, which hold its npn13G2 within their VCE and base-collector limits (spice/cml2cmos.sp).
- CMOS nets swing rail to rail on `vdd`.

## Bias (from `bias`, fed with `iref` = 100 uA into the pin from the bench)
- `vbt` is the base voltage of the CML tail unit: one npn13G2 `Nx=1` with an emitter resistor of the kit's
  rppd (`w=1u l=4u b=0`, about 1.1 kohm) to `vss`, sinking 100 uA. A tail of N x 100 uA is N such units in
  parallel (`m=N` on both, or `Nx=N` with the resistor N times shorter in parallel). The drop across the
  emitter resistor is about 0.11 V, so a tail's collector may sit as low as about 0.35 V at `slow_cold`.
- `vbn` is the gate voltage of the CMOS DAC unit: one sg13_lv_nmos `w=2u l=0.5u` sinking 50 uA with its
  drain at 0.3 V or more. DACs (tdac, pidac) scale from this unit.
- Both are gate or base nodes only; they carry no DC current to the loads apart from base current.

## Currents (vcc) planned per block, typical corner
| block | count | mA each | mA |
|---|---|---|---|
| term (common-mode divider) | 1 | 0.5 | 0.5 |
| ctle | 1 | 8 | 8 |
| slicer | 9 | 2.5 | 22.5 |
| tdac (full scale, drawn through the slicer) | 9 | 0.3 | 2.7 |
| gray | 2 | 3 | 6 |
| pi with limiting buffer (pidac included) | 2 | 5 | 10 |
| ckbuf | 7 | 2.5 | 17.5 |
| div2 | 3 | 2 | 6 |
| dmx12 | 21 | 1.2 | 25.2 |
| cml2cmos (28 data, 4 clock) | 32 | 0.4 | 12.8 |
| bias | 1 | 1 | 1 |
| total vcc | | | 112 (280 mW) |

`vdd` carries the CMOS demultiplexer, divider and DACs: about 10 mA (12 mW). The specification's limit
is 18 pJ/bit, 360 mW at 20 Gb/s.

## Clocks and timing (ckd period 200 ps, UI 100 ps)
- `ckd` (data PI) samples even symbols on its rising edge (ckp rising) and odd symbols on its falling edge:
  odd slicers take `ckd` with ckp and ckn swapped. `cke` (edge PI, code + 16) lags `ckd` by 50 ps.
- Slicer outputs change about 40 ps after their clock edge; gray adds about 25 ps.
- div2 #1 divides `ckd` to 2.5 GHz. Its master latch output `oq` changes on ckd falling, its slave
  output `out` on ckd rising. Through a ckbuf, `oq` clocks the first-level dmx12 of the even streams (even
  msb, even lsb, even edge, error) and `out` those of the odd streams (odd msb, odd lsb, odd edge): each
  sampling edge then lies near the middle of its stream's bit.
- dmx12 samples on both clock edges and changes both outputs together, on the clock's falling edge (ckp
  falling). One second-level div2 (div2 #2), clocked by the even group's 2.5 GHz clock `k25e`, gives the
  1.25 GHz clock of all fourteen second-level dmx12 through two ckbufs (streams 0 to 3, streams 4 to 6).
  Only its slave output is used, so it is a `div2i`: div2 without the master's output followers (ports
  `ckp ckn outp outn vbt vcc vss`, the block list's div2 ports).
- The CMOS 1.25 GHz clock comes from that divider through `cml2cmos`; cmos_ckdiv divides it by four to
  `ckw`.
- `div2` adds a port at the end of the block list's ports, as the list allows, saying why in its header:
  its master latch `oqp oqn` (the even group's 2.5 GHz clock). The tdac's `vcc` port of an earlier cut
  (the base divider of a second cascode) is gone: the slicer's threshold inputs `thp thn` are now its
  master pair's emitters, and one cascode based at `vdd` suffices.
- dmx12 output `q0` holds the older bit of each pair. In a 1:4 tree, stream bit 4m + i leaves output i of
  the tree, and the CMOS 1:4 of that output gives it as its q[m] (q0 the oldest), so that
  `q[16 s + 4 m + i]` is bit 4m + i of stream s.
- Each divider starts in either state; that moves a stream by a whole number of bits, which the lane
  finds as the stream's latency.
