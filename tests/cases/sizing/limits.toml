# A limits file for the sizing tests: a max row at every corner, and a min row at ss only.
[[spec]]
name = "dvf4_static_a0"
figure = "dvf4.static_a0_na"
max = 100
cell = "imshift_dvf4"

[[spec]]
name = "dvf4_energy_floor"
figure = "dvf4_pdp.energy_fj"
min = 10
corners = ["ss"]
cell = "imshift_dvf4"

[[spec]]
name = "dvf4_rise"
figure = "dvf4_pdp.rise_ps"
stretch = true
cell = "imshift_dvf4"

[[spec]]
name = "std_static_a0"
figure = "std.static_a0_na"
max = 100
cell = "imshift_std"
