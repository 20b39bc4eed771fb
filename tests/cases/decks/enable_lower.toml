# an enable pin given in lower case
[dvf4en]
cell = "imshift_dvf4en"
pdp = "dvf4en_pdp"
supply = "dvf4en"
enable = "en"
