# a converter entry cut off in the middle of a value
[dvf4]
cell = "imshift_dvf4
pdp = "dvf4_pdp"
supply = "dvf4"
