# a level-down shifter given an enable, for which no deck is written
[down]
cell = "imshift_down"
pdp = "down_pdp"
supply = "down"
direction = "down"
enable = "EN"
