# the two converters, and a row of the standard converter on a deck of DVF4
include = "tests/cases/study/corners.toml"

[[spec]]
name = "std_static_borrowed"
figure = "dvf4.static_a0_na"
max = 100
cell = "imshift_std"
