# A table that gives again a device of its base.
base = "fold"

[device]
M3 = {w = 0.8, l = 0.45, nf = 1}
