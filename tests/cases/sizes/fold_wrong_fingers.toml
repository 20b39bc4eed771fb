[device]
M3 = {w = 1.4, l = 0.45, nf = 1}

[fold]
M3 = 1.0
