# a converter given as a bare string
dvf4 = "imshift_dvf4"
