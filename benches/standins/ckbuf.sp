* ckbuf stand-in: limiting buffer, 15 ps first-order delay, L2 output
* m_pd: the transistor ckbuf's pull-down size, accepted and unused here (the stand-in has no tail)
.subckt ckbuf inp inn outp outn vbt vcs vss m_pd=16
vcopyc vcsi vcs 0
bx x vss v = tanh((v(inp)-v(inn))/0.05)
rx x xd 1k
cx xd vss 15f
bop outp vss v = v(vcsi) - 0.85 - 0.125 + 0.125*v(xd)
bon outn vss v = v(vcsi) - 0.85 - 0.125 - 0.125*v(xd)
.ends ckbuf
