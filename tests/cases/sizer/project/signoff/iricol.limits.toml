# Stand-in limits for the sizer tests, corners as locked

[[corner]]
name = "tt"
process = "tt"
vdd = 1.20
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.32
temp = 125
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "sf"
process = "sf"
vdd = 1.08
temp = -40
res = "wcs"
cap = "wcs"

[[corner]]
name = "fs"
process = "fs"
vdd = 1.08
temp = 125
res = "wcs"
cap = "wcs"

