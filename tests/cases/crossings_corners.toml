[[corner]]
name = "ss_cold_typ"
process = "ss"
vdd = 1.08
temp = -40

[[corner]]
name = "ff_hot_wcs"
process = "ff"
vdd = 1.32
temp = 105
res = "wcs"
cap = "wcs"
