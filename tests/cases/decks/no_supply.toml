# a converter with its paper's bench but no deck for its own figures
[dvf4]
cell = "imshift_dvf4"
pdp = "dvf4_pdp"
