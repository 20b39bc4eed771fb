# A pull-up that folds past the width of its row, beside a device of fixed fingers.
[device]
M2 = {w = 12.0, l = 0.45, nf = 6}
M3 = {w = 0.8, l = 0.45, nf = 1}

[fold]
M3 = 1.0

[grid.coarse]
"M3.w" = [0.6, 1.0, 1.4]
