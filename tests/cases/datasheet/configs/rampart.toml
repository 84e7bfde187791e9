# rampart-lna at three corners, for the datasheet's tests
kind = "models"
kit = "ihp-sg13g2"

[library]
cells = ["lna_core", "lna_ladder", "lna_follower", "lna_bias"]

[[cell]]
name = "lna_core"
layout = "build/layout/lna_core.gds"
extracted = "build/extracted/lna_core_merged.spice"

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
name = "function_typical"
figure = "tran.gain_db"
min = 16
unit = "dB"
corners = ["tt"]

[[spec]]
name = "function"
figure = "tran.gain_db"
min = 16
unit = "dB"

[[spec]]
name = "gain_max"
figure = "ac.gain_max_db"
min = 16
unit = "dB"

[[spec]]
name = "s11"
figure = "ac.s11_worst_db"
max = -8
unit = "dB"

[[spec]]
name = "nf"
figure = "noise.nf_max_db"
max = 5.0
unit = "dB"

[[spec]]
name = "steps"
figure = "steps.step_error_db"
max = 1.0
unit = "dB"

[[spec]]
name = "steps_mismatch"
figure = "steps.step_error_db"
max = 1.0
unit = "dB"
samples = 3

[[spec]]
name = "p1db"
figure = "p1db.p1db_dbm"
min = -24
unit = "dBm"

[[spec]]
name = "power"
figure = "power.power_mw"
max = 20
unit = "mW"
corners = ["tt"]

[[spec]]
name = "pm_feedback"
figure = "loops.pm_feedback_deg"
min = 45
unit = "deg"

[[spec]]
name = "pm_cm"
figure = "loops.pm_cm_deg"
min = 45
unit = "deg"

[[spec]]
name = "kfactor"
figure = "sparam.k_min"
min = 1.0

[[spec]]
name = "startup"
figure = "startup.settle_us"
max = 10
unit = "us"

[[spec]]
name = "model_gain"
figure = "model.error_db"
max = 1.0
unit = "dB"

[[spec]]
name = "gain_max_stretch"
figure = "ac.gain_max_db"
min = 20
unit = "dB"
stretch = true
corners = ["tt"]

[[spec]]
name = "iip3"
figure = "iip3.iip3_dbm"
min = -14
unit = "dBm"
stretch = true
corners = ["tt"]

[[spec]]
name = "dr11_pin_capacitance"
figure = "core.core_cin_ff"
max = 700
unit = "fF"

[[spec]]
name = "dr16_m2_trough"
figure = "headroom.m2_trough_spare_v"
min = 0
unit = "V"
about = "M2's drain-source voltage at the trough over its saturation voltage"
