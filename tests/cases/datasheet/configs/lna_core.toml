# lna_core, drawn, for the datasheet's tests
kind = "analog"
kit = "ihp-sg13g2"

[library]
cells = ["lna_core"]
layout = "build/layout/lna_core.gds"
schematic = "build/lna_core.spice"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 105
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.32
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[spec]]
name = "core_s11"
figure = "core.core_s11_worst_db"
max = -8
unit = "dB"
