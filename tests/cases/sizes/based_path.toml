# A base given as a path.
base = "../sizes/fold"

[device]
MS = {w = 4.0, l = 0.45, nf = 2}
