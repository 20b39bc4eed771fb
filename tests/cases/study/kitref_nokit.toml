# a kit reference that names a kit this machine does not have
kind = "cells"
kit = "nokit"

[library]
cells = ["sg13g2_LevelUp"]
layout = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/gds/sg13g2_io.gds"
schematic = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi"
