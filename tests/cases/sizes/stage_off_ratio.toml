[device]
I1N = {w = 1.48, l = 0.13, nf = 2}
I2N = {w = 2.96, l = 0.13, nf = 4}

[stage]
devices = ["I2N"]
first = ["I1N"]
ratio = 4
