# A table that adds one device to fold.toml's, which it reads from there.
base = "fold"

[device]
MS = {w = 4.0, l = 0.45, nf = 2}
