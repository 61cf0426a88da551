* dmx12 stand-in: q0 = bit sampled at ckp rising, q1 = bit sampled at ckp falling; both change after ckp falls
* n_latch: taken so that the top level's instance lines read; the stand-in's speed does not follow it
.subckt dmx12 dp dn ckp ckn q0p q0n q1p q1n vbt vcs vss n_latch=2
xc dp dn ckp ckn cp cn vcs vss sb_latch sense=-1
xd cp cn ckp ckn dp2 dn2 vcs vss sb_latch sense=1
xe dp2 dn2 ckp ckn q0p q0n vcs vss sb_latch sense=-1
xa dp dn ckp ckn ap an vcs vss sb_latch sense=1
xb ap an ckp ckn q1p q1n vcs vss sb_latch sense=-1
.ends dmx12
