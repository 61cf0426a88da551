* gray stand-in: msb = t1, lsb = t0 xor t2, both through a 20 ps first-order delay, L1 outputs
.subckt gray t0p t0n t1p t1n t2p t2n msbp msbn lsbp lsbn vbt vcs vss
vcopyc vcsi vcs 0
bm m vss v = tanh((v(t1p)-v(t1n))/0.03)
bl l vss v = -tanh((v(t0p)-v(t0n))/0.03) * tanh((v(t2p)-v(t2n))/0.03)
rm m md 1k
cm md vss 20f
rl l ld 1k
cl ld vss 20f
bmp msbp vss v = v(vcsi) - 0.125 + 0.125*v(md)
bmn msbn vss v = v(vcsi) - 0.125 - 0.125*v(md)
blp lsbp vss v = v(vcsi) - 0.125 + 0.125*v(ld)
bln lsbn vss v = v(vcsi) - 0.125 - 0.125*v(ld)
.ends gray
