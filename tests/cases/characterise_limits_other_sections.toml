[[corner]]
name = "slow_cold"
process = "ss"
res = "wcs"
hbt = "wcs"
temp = -40

[[corner]]
name = "slow_hot"
process = "ss"
res = "typ"
hbt = "wcs"
temp = 125
