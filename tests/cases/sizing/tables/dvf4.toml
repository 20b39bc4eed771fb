# A DVF4 sizing table for the loop's tests: one grid of the keeper's length, three values.
[device]
I1N = {w = 0.74, l = 0.13, nf = 1}
I1P = {w = 1.12, l = 0.13, nf = 1}
I2N = {w = 2.96, l = 0.13, nf = 4}
I2P = {w = 4.48, l = 0.13, nf = 4}
M1 = {w = 2.0, l = 0.45, nf = 1}
M2 = {w = 16.0, l = 0.45, nf = 8}
M3 = {w = 0.8, l = 0.45, nf = 1}
M4 = {w = 0.3, l = 1.5, nf = 1}

[stage]
devices = ["I2N", "I2P"]
first = ["I1N", "I1P"]
ratio = 4

[grid.coarse]
"M4.l" = [0.45, 0.9, 1.5]
