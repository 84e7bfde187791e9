# rampart-lna at two crossings, for the datasheet's tests
kind = "models"
kit = "ihp-sg13g2"

[library]
cells = ["lna_core", "lna_ladder", "lna_follower", "lna_bias"]

[[cell]]
name = "lna_core"
layout = "build/layout/lna_core.gds"
extracted = "build/extracted/lna_core_merged.spice"

[[corner]]
name = "ss_bcs_hot"
process = "ss"
vdd = 1.08
temp = 105
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "ff_bcs_hot"
process = "ff"
vdd = 1.08
temp = 105
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[spec]]
name = "gain_max"
figure = "ac.gain_max_db"
min = 16
unit = "dB"

[[spec]]
name = "nf"
figure = "noise.nf_max_db"
max = 5.0
unit = "dB"

[[spec]]
name = "dr16_m2_trough"
figure = "headroom.m2_trough_spare_v"
min = 0
unit = "V"
about = "M2's drain-source voltage at the trough over its saturation voltage"
