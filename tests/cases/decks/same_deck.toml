# one deck named as the paper's bench of two converters
[dvf4]
cell = "imshift_dvf4"
pdp = "dvf4_pdp"
supply = "dvf4"

[std]
cell = "imshift_std"
pdp = "dvf4_pdp"
supply = "std"
