[device]
IN = {w = 1.48, l = 0.13, nf = 2}

[stage]
devices = ["IN"]

[grid.coarse]
"stage.nf" = [2, "four"]
