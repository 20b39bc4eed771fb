# a direction that is neither up nor down
[down]
cell = "imshift_down"
pdp = "down_pdp"
supply = "down"
direction = "sideways"
