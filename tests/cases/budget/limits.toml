# Three corners and four mismatch samples for the budget's tests.
kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "fast"
process = "ff"
vdd = 1.32
temp = -20
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[spec]]
name = "q20_spread"
figure = "mc_q20.q"
max = 0.12
samples = 4
statistic = "sigma/mean"
