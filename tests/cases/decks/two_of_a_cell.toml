# two entries for one cell
[dvf4]
cell = "imshift_dvf4"
pdp = "dvf4_pdp"
supply = "dvf4"

[dvf4b]
cell = "imshift_dvf4"
pdp = "dvf4b_pdp"
supply = "dvf4b"
