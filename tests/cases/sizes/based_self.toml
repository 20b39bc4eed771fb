# A table that names itself as its base.
base = "based_self"

[device]
MS = {w = 4.0, l = 0.45, nf = 2}
