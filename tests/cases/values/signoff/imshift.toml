# reader case: a stretch row here, the others in the included file
include = "signoff/imshift.limits.toml"

[library]
cells = ["imshift_std"]

[[spec]]
name = "std_reverse_signed"
figure = "std.reverse_signed_na"
stretch = true
unit = "nA"
cell = "imshift_std"
