# reader case: two rows of one figure, each at its own corner
kind = "cells"
kit = "ihp-sg13g2"

[[spec]]
name = "std_static_a0"
figure = "std.static_a0_na"
max = 100
unit = "nA"
cell = "imshift_std"

[[spec]]
name = "std_rise"
figure = "std_pdp.rise_ps"
stretch = true
unit = "ps"
cell = "imshift_std"

[[spec]]
name = "std_pdp_tt"
figure = "std_pdp.pdp_aj"
stretch = true
corners = ["tt"]
unit = "aJ"
cell = "imshift_std"

[[spec]]
name = "std_pdp_ss"
figure = "std_pdp.pdp_aj"
stretch = true
corners = ["ss"]
unit = "aJ"
cell = "imshift_std"
