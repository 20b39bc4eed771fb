# A binding row that names a figure of the paper's bench on the converter's other deck.
[[spec]]
name = "dvf4_energy_floor"
figure = "dvf4.energy_fj"
min = 10
cell = "imshift_dvf4"
