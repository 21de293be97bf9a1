# Limits file with specification rows and no corner
kind = "analog"

[[spec]]
name = "core_current"
max = 4
