# Follower source level over the sheet corner

vb4 came from MP4 (37.5 uA from vp) into M4R, a 4.5/0.5 um copy of M4, over RS4 (rppd, 12.6 k), so M4's source s4 followed the sheet corner. The core bench on the schematic core gave s4 0.371 V at ss_bcs_cold and 0.389 V at ss_bcs_hot against the 0.4 V of DR2. At 1.08 V MP4 also ran below its saturation voltage (0.125 V across it against a vdss of 0.168 V at ss_cold) and lost 18% of its current. That loss held s4 at 0.409 V at ss_cold even with wcs resistors.

## Window for vb4

vb4 was swept in the core bench to find where s4 reaches 0.4 V and where VGS4 reaches 0.55 V. The window is narrowest at the cold ss corners, where VGS4 is largest and the supply lowest.

| Corner | vb4 at s4 = 0.4 V | vb4 at VGS4 = 0.55 V |
|---|---|---|
| ss_cold | 0.944 V | 0.989 V |
| ss_bcs_cold | 0.943 V | 0.996 V |
| ss_hot, ss_bcs_hot | 0.905 V | above 1.08 V |
| ff_wcs_hot, ff_bcs_hot | 0.810 V | above 1.08 V |

At ss_cold vb4 must therefore sit 0.091 to 0.136 V under vdd, and any source of s4 must stay inside that 45 mV at both sheet corners. A current source from vdd cannot stay saturated there, which is why MP4 lost current.

## Attempts

| Attempt | s4, least | Where it fails |
|---|---|---|
| RS4 11% longer (27 um) | 0.393 V at ss_bcs_cold | MP4 keeps only 0.108 V at ss_cold |
| Triode stack on vb4 in place of RS4, four of 1/0.5 um | 0.403 V at ss_cold | s4 0.473 V at ss_hot, MP4 crushed to 0.088 V there and its current to 24 uA |
| Triode stack on vb4, four of 1.5/0.5 um | 0.332 V at ss_cold | s4 rises to 0.446 V at ss_hot |

A triode stack does not follow the sheet, but its level goes with the inverse of the mobility, so s4 moved by 0.07 to 0.12 V from -40 to 105 C at ss. That is more than the window allows.

## Fix

vb4 is now set down from vdd. RB4 (rppd, 1/15.4 um, about 4.7 k) runs from vdd to vb4, and MN4 (12/2 um in 12 fingers, a copy of the iref diode) draws 24 uA through it. vb4 then sits 0.10 to 0.12 V under vdd at 1.08 V, and s4 is vdd less that drop less VGS4. Only the small drop follows the sheet corner (about 11 mV each way), so s4 is least at ss_cold, where the window was set. M4R, RS4 and MP4 are gone, which takes 9 uA off the bias block at tt.

| Corner | vdd less vb4 | core_vs4_v | core_vgs4_v |
|---|---|---|---|
| tt | 0.114 V | 0.579 V | 0.506 V |
| ss_cold | 0.121 V | 0.413 V | 0.546 V |
| ss_hot | 0.121 V | 0.445 V | 0.514 V |
| ff_cold | 0.108 V | 0.717 V | 0.495 V |
| ss_bcs_cold | 0.100 V | 0.432 V | 0.548 V |
| ss_bcs_hot | 0.100 V | 0.464 V | 0.516 V |
| ff_wcs_hot | 0.125 V | 0.523 V | 0.433 V |
| ff_bcs_hot | 0.103 V | 0.542 V | 0.435 V |
| tt_high_hot | 0.116 V | 0.697 V | 0.506 V |

RB4 was sized to balance the two limits in vb4, which leaves VGS4 2 mV under its limit at ss_bcs_cold and s4 13 mV over its limit at ss_cold. RB4 (15 um2) and MN4 (24 um2) hold the drop to about 1%, which moves VGS4 by well under 1 mV. At 1.32 V s4 rises to 0.70 to 0.72 V. M4 still keeps 0.6 V or more across it, and the pin sits at s4 with an AC-coupled source, so the higher level moves nothing else. Below the corner of RB4 and CD3 (about 17 MHz) vb4 follows vdd, which reaches both sides alike as common mode.

M5's current is unchanged in design (vb5 is untouched) and reads 273 uA at tt against 266 uA before, because M5 now has more drain voltage. The ac bench gives s11_worst_db of -15.32, -12.52 and -11.17 dB at tt, ss_hot and ss_bcs_hot (-15.31, -12.52 and -11.07 dB before) and gain_max_db of 19.73, 17.98 and 17.09 dB (19.78, 18.01 and 17.13 dB before). The small loss in gain comes from the lower cascode node of the vb2 retune.
