* Test netlist of tests/test_lane_soa.py (written for the test): two blocks, one inside the other, in the
* form of the cells' netlist that signoff supplies (kit cells by name, continuation lines, comments).
.subckt pair inp inn outp outn tail vcc vss
xq1 outn inp tail vss npn13G2 Nx=1   ; left device
xq2 outp inn
+ tail vss npn13G2 Nx=1
xr1 vcc outp vss rppd w=1u l=2u b=0
xr2 vcc outn vss rppd w=1u l=2u b=0
.ends pair
.subckt stage inp inn outp outn vbt vcc vss
xp inp inn outp outn t vcc vss pair
* the tail
xqt t vbt et vss npn13G2 Nx=2
xre et vss vss rppd w=1u l=4u b=0
.ends stage
