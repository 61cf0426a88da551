* div2 stand-in: master (transparent ck low) and slave (transparent ck high) with inverted feedback;
* out = slave (changes after ckp rises), oq = master (changes after ckp falls), L2 outputs
.subckt div2 ckp ckn outp outn vbt vcs vss oqp oqn
xm sn sp ckp ckn mp mn vcs vss sb_latch sense=-1
xs mp mn ckp ckn sp sn vcs vss sb_latch sense=1
bop outp vss v = v(sp) - 0.85
bon outn vss v = v(sn) - 0.85
boqp oqp vss v = v(mp) - 0.85
boqn oqn vss v = v(mn) - 0.85
.ends div2
