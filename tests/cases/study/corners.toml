# Two converters at the corners and at the cold and hot conditions, for the corners table's tests
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25
params = {vddh = 3.3}
lib = ["tt.lib"]

[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = 125
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {vddh = 3.0}
lib = ["ss.lib"]

[[corner]]
name = "ff"
process = "ff"
vdd = 1.32
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {vddh = 3.6}
lib = ["ff.lib"]

# the standard converter

[[spec]]
name = "std_static_a0"
figure = "std.static_a0_na"
max = 100
cell = "imshift_std"

[[spec]]
name = "std_static_a1"
figure = "std.static_a1_na"
max = 100
cell = "imshift_std"

[[spec]]
name = "std_reverse"
figure = "std.reverse_na"
max = 10
cell = "imshift_std"

[[spec]]
name = "std_vddl_min"
figure = "std.vddl_min_mv"
max = 900
cell = "imshift_std"

[[spec]]
name = "std_delay"
figure = "std_pdp.delay_ps"
max = 2000
cell = "imshift_std"

[[spec]]
name = "std_pdp_tt"
figure = "std_pdp.pdp_aj"
stretch = true
corners = ["tt"]
cell = "imshift_std"

[[spec]]
name = "std_pdp_ss"
figure = "std_pdp.pdp_aj"
stretch = true
corners = ["ss"]
cell = "imshift_std"

[[spec]]
name = "std_reverse_signed"
figure = "std.reverse_signed_na"
min = -10
cell = "imshift_std"

[[spec]]
name = "std_vddl_min_cold"
figure = "std.vddl_min_mv"
max = 900
corners = ["ss"]
at = {temp = [-40]}
cell = "imshift_std"

[[spec]]
name = "std_static_a0_hot"
figure = "std.static_a0_na"
max = 100
corners = ["ff"]
at = {temp = [125]}
cell = "imshift_std"

[[spec]]
name = "std_static_a1_hot"
figure = "std.static_a1_na"
max = 100
corners = ["ff"]
at = {temp = [125]}
cell = "imshift_std"

[[spec]]
name = "std_reverse_hot"
figure = "std.reverse_na"
max = 10
corners = ["ff"]
at = {temp = [125]}
cell = "imshift_std"

# DVF4, with the lower PDP

[[spec]]
name = "dvf4_static_a0"
figure = "dvf4.static_a0_na"
max = 100
cell = "imshift_dvf4"

[[spec]]
name = "dvf4_static_a1"
figure = "dvf4.static_a1_na"
max = 100
cell = "imshift_dvf4"

[[spec]]
name = "dvf4_reverse"
figure = "dvf4.reverse_na"
max = 10
cell = "imshift_dvf4"

[[spec]]
name = "dvf4_vddl_min"
figure = "dvf4.vddl_min_mv"
max = 900
cell = "imshift_dvf4"

[[spec]]
name = "dvf4_delay"
figure = "dvf4_pdp.delay_ps"
max = 2000
cell = "imshift_dvf4"

[[spec]]
name = "dvf4_pdp_tt"
figure = "dvf4_pdp.pdp_aj"
stretch = true
corners = ["tt"]
cell = "imshift_dvf4"

[[spec]]
name = "dvf4_pdp_ss"
figure = "dvf4_pdp.pdp_aj"
stretch = true
corners = ["ss"]
cell = "imshift_dvf4"

[[spec]]
name = "dvf4_reverse_signed"
figure = "dvf4.reverse_signed_na"
min = -10
cell = "imshift_dvf4"

[[spec]]
name = "dvf4_vddl_min_cold"
figure = "dvf4.vddl_min_mv"
max = 900
corners = ["ss"]
at = {temp = [-40]}
cell = "imshift_dvf4"

[[spec]]
name = "dvf4_static_a0_hot"
figure = "dvf4.static_a0_na"
max = 100
corners = ["ff"]
at = {temp = [125]}
cell = "imshift_dvf4"

[[spec]]
name = "dvf4_static_a1_hot"
figure = "dvf4.static_a1_na"
max = 100
corners = ["ff"]
at = {temp = [125]}
cell = "imshift_dvf4"

[[spec]]
name = "dvf4_reverse_hot"
figure = "dvf4.reverse_na"
max = 10
corners = ["ff"]
at = {temp = [125]}
cell = "imshift_dvf4"
