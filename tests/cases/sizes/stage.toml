# A table with a two-inverter stage: the second inverter in fingers, the first at a quarter of it.
[device]
I1N = {w = 0.74, l = 0.13, nf = 1}
I1P = {w = 1.12, l = 0.13, nf = 1}
I2N = {w = 2.96, l = 0.13, nf = 4}
I2P = {w = 4.48, l = 0.13, nf = 4}
M2 = {w = 12.0, l = 0.45, nf = 6}

[stage]
devices = ["I2N", "I2P"]
first = ["I1N", "I1P"]
ratio = 4

[grid.coarse]
"M2.w" = [8.0, 12.0]
"stage.nf" = [4, 8, 12]

[grid.fine]
"M2.w" = [10.0, 12.0, 14.0]
"stage.nf" = [8]
