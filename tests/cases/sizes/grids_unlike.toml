[device]
M1 = {w = 2.0, l = 0.45, nf = 1}
M2 = {w = 12.0, l = 0.45, nf = 6}

[grid.coarse]
"M1.w" = [1.0, 2.0]
"M2.w" = [8.0, 12.0]

[grid.fine]
"M1.w" = [1.5, 2.0]
