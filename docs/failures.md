# Design failures

Each failure met while building the slice: what failed, its cause, its fix.

## Bias
- **bias: ngspice refused the bias deck ("Expression err: ln").** Cause: the DAC unit's length parameter was
  named `ln`, which ngspice reads as its natural-log function. Fix: the parameters are `wdac` and `ldac`.

## Bench stand-ins and lane
- **Lane with stand-ins: "singular matrix: check node {vdd}".** Cause: in a behavioural stand-in, an
  expression `v(vdd)` on a port is rewritten with the name of the net on that port; the top level's net
  `vdd` then reads as the decks' parameter `vdd`, a node that does not exist. Fix: the stand-ins read their
  supplies through 0 V copies (`vdsi`, `vcsi`) inside the subcircuit. The transistor blocks have no such
  expressions.
- **Lane with stand-ins: the same singular node, `{vdd}`, with fresh cells.** Cause: the lane's top-level
  supply net was named `vdd`, as the decks' parameter is; two levels down (lavrel_rx, then a block) ngspice
  read the net on the block's port as the parameter. Fix: the lane's own decks name their supply nets `vcca`
  and `vdda`.
- **Stand-in front end: all thresholds shifted by +226 mV.** Cause: the bench transmitter's PWL started at
  its first symbol's level (-3), so the operating point charged the 100 nF coupling capacitors to that level
  and the whole PRBS rode on the offset. Fix: the transmitter rests at its common mode until the first
  symbol (benches/txgen.py).
- **Lane on behavioural stand-ins: too slow to close.** With every block a stand-in (tanh B-sources charging
  10 fF states with 10 ps time constants), the lane's transient of 2 words (64 symbols) had used more than
  25 CPU minutes when it was stopped, slower than the transistors are expected to be: the stiff behavioural
  latches force tiny steps. The stand-ins served to debug the lane script's front end, threshold and PI
  steps (which they did); the lane itself was closed on the transistor blocks directly.
