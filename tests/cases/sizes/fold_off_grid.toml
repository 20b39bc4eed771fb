[device]
M3 = {w = 1.005, l = 0.45, nf = 2}

[fold]
M3 = 1.0
