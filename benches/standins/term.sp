* term stand-in: 50 ohm per side to a 1.8 V common mode, 200 fF per side
.subckt term padp padn vcs vss
rtp padp cm 50
rtn padn cm 50
vcm cm vss 1.8
cpp padp vss 200f
cpn padn vss 200f
.ends term
