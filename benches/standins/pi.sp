* pi stand-in: senses the DAC currents at its tails (held at 0.9 V) and weights I and Q with them;
* a limiter then gives an L2 clock
.subckt pi ckip ckin ckqp ckqn outp outn tip tin tqp tqn vbt vcs vss
vcopyc vcsi vcs 0
vsip tipx tip 0
vsin tinx tin 0
vsqp tqpx tqp 0
vsqn tqnx tqn 0
vtip tipx vss 0.9
vtin tinx vss 0.9
vtqp tqpx vss 0.9
vtqn tqnx vss 0.9
bs s vss v = (i(vsip)-i(vsin))*1000*(v(ckip)-v(ckin)) + (i(vsqp)-i(vsqn))*1000*(v(ckqp)-v(ckqn))
rs s sd 1k
cs sd vss 5f
bop outp vss v = v(vcsi) - 0.85 - 0.125 + 0.125*tanh(v(sd)/0.01)
bon outn vss v = v(vcsi) - 0.85 - 0.125 - 0.125*tanh(v(sd)/0.01)
.ends pi
