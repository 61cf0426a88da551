# Behavioural stand-ins (benches only)

Each file holds a behavioural stand-in of one leaf block, with the block's name and ports, for closing the
lane before that block's transistors exist and for swapping blocks one at a time:
`python3 benches/lane.py --standin ctle,slicer` (under signoff) replaces those blocks' transistor
subcircuits with these. They are never part of the IP and never used by the sign-off run, whose lane has
no stand-in. Levels follow docs/interfaces.md: L1 outputs swing 250 mV per side below vcc, L2 sit one VBE
(0.85 V) lower. Latches are a state node charged towards tanh of their input while transparent and
towards their own tanh while holding (regeneration), with a 10 ps time constant.
Inside the stand-ins the supply ports are named `vcs` and `vds`, and their expressions read copies of them
(`vcsi`, `vdsi`, through 0 V sources): ngspice puts the name of the net on a port into the expression, and a
net named `vcc` or `vdd` there is then read as the decks' parameter of that name.
