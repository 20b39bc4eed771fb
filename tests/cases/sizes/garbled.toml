[device]
M1 = {w = "wide", l = 0.45, nf = 1}
