# Follower gate bias from MOS replicas

The output must sit at M7's saturation voltage (vdss) plus 0.1 V or more at every corner and crossing, and at 0.62 V or less. At ss_cold the follower needs a VGS of 0.61 V, so vbf must reach about 0.98 V from a 1.08 V supply while its PMOS source still conducts. The window is widest at the fast and hot corners and narrowest at ss_cold.

The following replicas were tried before the present one. The first two were run in the whole amplifier with the bias netlist edited (the first with a 13.5 um M7), the third in a deck of its own with ideal currents.

| Replica for vbf | Output, ss_cold | Output, tt_high_hot | M7 spare, worst | Reason it failed |
|---|---|---|---|---|
| M6 copy diode over a triode NMOS (1/2 um, gate at vbf) | 0.245 V | 0.467 V | -0.06 V (ss_cold) | The triode resistance follows the mobility and doubles from -40 to 105 C, while vdss only rises from 0.25 to 0.29 V. |
| One diode, 0.3/0.13 um, 25 uA | 0.262 V | 0.319 V | -0.027 V (ff_cold) | Too low, and a denser diode would be below the minimum width. |
| M7-density diode over a triode device, both gates tied | | | | Its mid node tracks vdss within 0.02 V, but the tied gates need 1.11 V at ss_cold. |

## Present replica

vbs less the VGS of M6 tracks vdss less 0.03 V within 0.01 V at every corner, because vbs is the gate voltage of a copy of M7 at M7's own density. The replica therefore builds vbf from vbs. MW, a wide NMOS in weak inversion (24/0.13 um, about 25 uA), follows vbs down to node t, and MF, a copy of M6 run a little denser, sits as a diode on t and gives vbf. MK sinks 50 uA from t. MF and MW share one isolbox with t as their body. The step from vbs to vbf is VGS(MF) less VGS(MW), about 0.2 V, and it rises a little with temperature as vdss does.

The follower bench and an operating point of the whole amplifier give:

| Corner | Output | vdss of M7 | M7 spare | vbf |
|---|---|---|---|---|
| tt | 0.446 V | 0.262 V | 0.184 V | 0.959 V |
| ss_cold | 0.377 V | 0.237 V | 0.140 V | 0.972 V |
| ss_hot | 0.436 V | 0.271 V | 0.165 V | 0.960 V |
| ff_cold | 0.441 V | 0.261 V | 0.180 V | 0.939 V |
| ss_bcs_cold | 0.377 V | 0.237 V | 0.140 V | 0.972 V |
| ss_bcs_hot | 0.436 V | 0.271 V | 0.165 V | 0.960 V |
| ff_wcs_hot, ff_bcs_hot | 0.467 V | 0.287 V | 0.180 V | 0.886 V |
| tt_high_hot | 0.508 V | 0.288 V | 0.220 V | 0.975 V |

The replica holds no resistor, so the crossings equal the corners with the same transistors. Over 30 mismatch samples at ss_cold the spare runs from 0.118 to 0.159 V (sigma 9.6 mV). At the ss corners MPF is in triode with 0.10 to 0.12 V across it and passes 19 uA of its 25 uA. That costs only a few millivolts, because every level in the replica depends on the logarithm of its current.
