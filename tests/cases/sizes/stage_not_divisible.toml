[device]
I1N = {w = 0.74, l = 0.13, nf = 1}
I2N = {w = 2.96, l = 0.13, nf = 4}

[stage]
devices = ["I2N"]
first = ["I1N"]
ratio = 4

[grid.coarse]
"stage.nf" = [4, 6]
