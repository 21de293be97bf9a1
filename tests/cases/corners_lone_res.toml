# Corner table that moves res without cap
[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.8
temp = -40
res = "high"
