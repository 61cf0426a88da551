* ctle stand-in: linear, gain 1.2 with a zero at 2 GHz and poles at 8 and 20 GHz (boost ignored),
* output common mode vcs - 0.3 V
.subckt ctle inp inn outp outn boost0 boost1 vbt vcs vds vss
vcopyc vcsi vcs 0
bx x vss v = v(inp) - v(inn)
rlp x lp 1k
clp lp vss 19.9f
by y vss v = v(x) + 3*(v(x) - v(lp))
rp1 y p1 1k
cp1 p1 vss 19.9f
bo o vss v = 0.5 * v(p1)
rp2 o p2 1k
cp2 p2 vss 8f
bop outp vss v = v(vcsi) - 0.3 + 0.6*v(p2)
bon outn vss v = v(vcsi) - 0.3 - 0.6*v(p2)
.ends ctle
