[device]
IN = {w = 1.48, l = 0.13, nf = 2}

[stage]
devices = ["IX"]
