[device]
M1 = {w = 2.003, l = 0.45, nf = 1}
