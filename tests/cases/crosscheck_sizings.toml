# Two candidates of the sizing search, run through the crosscheck beside the block. Each
# one's W2 and R2 differ from the block's (M2.mult 143, R2.mult 6) by a factor of two or
# more. They come from the records of
#   bomsen size --kit sky130 --budget 160 --jobs 6 --sampler random --no-report --workdir build/size_random
# run at commit 557f6d3, where the screen rejected both before simulation.

[sizing.candidate51]
origin = "Candidate 51 of the random-sampler search: M2 at 0.46 and R2 at 0.5 times the block's (more units in parallel)."
"M1.mult" = 24
"M2.mult" = 66
"R2.mult" = 12
"R1.count" = 8
"C1.MF" = 11
"C2.MF" = 22
"gm.RB.L" = 87.435
"bench.idac_set" = 5.03125e-05
"bench.nominal_n" = 96

[sizing.candidate138]
origin = "Candidate 138 of the random-sampler search: M2 at 2.09 and R2 at twice the block's resistance (half the units)."
"M1.mult" = 39
"M2.mult" = 299
"R2.mult" = 3
"R1.count" = 38
"C1.MF" = 30
"C2.MF" = 18
"gm.RB.L" = 72.17
"bench.idac_set" = 2.19298e-05
"bench.nominal_n" = 114
