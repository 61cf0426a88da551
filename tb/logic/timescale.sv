// Time unit of the logic benches: ps (the RTL itself has no delays).
`timescale 1ps/1ps
