# Corner table with a key the reader does not know
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
voltage = 1.8
