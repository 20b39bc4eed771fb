[device]
M1 = {w = 0.4, l = 0.45, nf = 1}
M2 = {w = 12.0, l = 0.45, nf = 6}

[grid.coarse]
"M1.w" = [0.4, 0.8]
"M2.w" = [8.0, 12.0]
