# A slow corner at 85 C beside the three temperatures of characterisation
kind = "analog"

[[corner]]
name = "tt"
process = "tt"
temp = 27

[[corner]]
name = "slow_warm"
process = "ss"
res = "wcs"
hbt = "wcs"
temp = 85

[[corner]]
name = "fast_cold"
process = "ff"
res = "bcs"
hbt = "bcs"
temp = -40
