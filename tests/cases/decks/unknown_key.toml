# a third deck kind that nothing reads
[dvf4]
cell = "imshift_dvf4"
pdp = "dvf4_pdp"
supply = "dvf4"
noise = "dvf4_noise"
