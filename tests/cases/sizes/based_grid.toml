# A table with a base that sweeps a grid of its own.
base = "fold"

[device]
MS = {w = 4.0, l = 0.45, nf = 2}

[grid.coarse]
"MS.w" = [2.0, 4.0]
