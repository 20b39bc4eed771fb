# a deck given as a path, not a bench name
[dvf4]
cell = "imshift_dvf4"
pdp = "benches/dvf4_pdp.sp"
supply = "dvf4"
