# A table whose base has no sizing table.
base = "nosuch"

[device]
MS = {w = 4.0, l = 0.45, nf = 2}
