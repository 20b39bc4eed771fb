# a spec row that names no figure
[[spec]]
name = "std_static_a0"
max = 100
