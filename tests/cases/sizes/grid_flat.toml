[device]
M1 = {w = 2.0, l = 0.45, nf = 1}

[grid]
"M1.w" = [1.0, 2.0]
