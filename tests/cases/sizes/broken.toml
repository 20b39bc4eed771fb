[device
M1 = {w = 2.0, l = 0.45, nf = 1}
