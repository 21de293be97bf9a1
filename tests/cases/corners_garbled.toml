# Corner table with a line that has no equals sign
kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp 27
