* slicer stand-in: master-slave behavioural latches sampling on ckp rising. The master's load nodes thp
* and thn (1 kohm to vcs) carry a linear input pair (1 mS, 1 mA) and the tdac currents, so the threshold
* is (I_thp - I_thn) / 1 mS, 4.5 mV a code with the tdac stand-in; the master latches v(thp) - v(thn).
.subckt slicer inp inn ckp ckn outp outn thp thn vbt vcs vss
rthp vcs thp 1k
rthn vcs thn 1k
bip thp vss i = 0.5m - 0.5m*tanh((v(inp)-v(inn))*1m/1m)
bin thn vss i = 0.5m + 0.5m*tanh((v(inp)-v(inn))*1m/1m)
xm thp thn ckp ckn mp mn vcs vss sb_latch sense=-1 vs=0.005
xs mp mn ckp ckn outp outn vcs vss sb_latch sense=1
.ends slicer
