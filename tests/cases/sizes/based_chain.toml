# A table whose base has a base of its own.
base = "based"

[device]
MT = {w = 1.0, l = 0.45, nf = 1}
