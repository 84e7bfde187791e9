# Cascode node bias from MOS replicas

vb2 first came from 50 uA through M2's replica and an rppd resistor (RX) below it, so the cascode node x followed the resistor corner. An operating point of the whole amplifier at ss_bcs_hot gave x 0.197 V against a vdss of 0.212 V for M1 (-0.015 V), and ss_bcs_cold and ff_bcs_hot gave 0.000 and 0.017 V over vdss.

RX is now a triode stack with its gates on vb2 (a self-biased cascode bias), so x2 sits at a fixed fraction of the replica's overdrive. The stack is four NMOS in series at L 0.13 um, each in four fingers, which matches the single short device that the ratio asks for at 16 times its area. A single long device of the same W/L ran far stronger than its ratio (short-channel mobility) and left x 0.04 to 0.14 V below vdss.

## M2 at 150 um

With M2 widened to 150 um, x and M2's drain-source voltage at the trough of the -24 dBm swing share what the output common mode leaves, and vb2 only moves x between them. The headroom bench on the schematic core shows that the sum of the two spares (x_spare_v plus m2_trough_spare_v) hardly moves with any vb2 tried here. It is 0.040 to 0.044 V at ss_bcs_hot and 0.045 to 0.051 V at ff_bcs_hot, set by vcm at the bcs sheet corner (0.556 and 0.590 V), the swing and the two saturation voltages. Holding x 0.05 V over M1's saturation voltage at those crossings would therefore leave M2 at -0.009 and -0.004 V at best, so no vb2 closes dr16_m2_trough there.

The least x_spare falls at ss_bcs_cold and ff_cold, which run 5 and 13 mV below ss_bcs_hot and ff_bcs_hot, so the stack loses that much more of the trough at the hot crossings. The attempts below tried to close that gap. Figures are the least x_spare_v over the four corners and five crossings and the trough spare at the two hot bcs crossings.

| Attempt | x_spare, least | Trough, ss_bcs_hot | Trough, ff_bcs_hot |
|---|---|---|---|
| First cut, M2R 3.4 um, stack 1.8 um | 0.059 V | -0.023 V | -0.030 V |
| M2R 3.4 um, stack 2.2 um | 0.032 V | 0.004 V | 0.001 V |
| M2R 8 um (0.42 of M2's density), stack 1.84 um | 0.052 V | -0.016 V | -0.019 V |
| M2R 16 um, stack 1.815 um | 0.052 V | -0.016 V | -0.019 V |
| M2R 8 um, two, three, six or eight short devices in series | 0.052 V | -0.016 to -0.017 V | -0.019 to -0.020 V |
| M2R 8 um, two devices of L 0.26 um | 0.036 V | -0.055 V | -0.051 V |
| M2R 8 um, one device of L 0.52 um | 0.030 V | -0.066 V | -0.070 V |
| M2R 8 um, part of its current from an rppd off vdd | 0.052 V | -0.018 V | -0.033 V |
| M2R 8 um, lowest stack device gated by vb1 | 0.0496 V | -0.010 V | -0.015 V |
| vcm 5% higher (RCM 24 um), M2R 8 um, stack 1.84 um | 0.056 V | 0.002 V | 0.000 V |

The stack trades about 1 mV of x for 1 mV of trough, at roughly 8 mV for each 0.1 um of finger width. A sparser M2R lowers x a little more at hot than at cold and gains about 2 mV of trough, but nothing past 8 um. Longer devices in the stack move x more with temperature and lose. The resistor feed raises x at ff, which is the wrong way.

The device gated by vb1 runs near its own saturation and copies M1's saturation voltage, so x stays flat from -40 to 105 C (0.050 V at both ss_bcs crossings). It is far too steep to keep, because 5% of its width moved x by 27 to 42 mV at tt, and its Vt mismatch against M1R would spread x by more than it gains.

A higher vcm closes both crossings, but dr1_m2_current falls to 1.26 at ff_wcs_hot and 1.30 at ss_cold, because vcm also rises at the wcs sheet corner. What would close the trough is a vcm that moves less with the sheet corner, or more room in the core (lower saturation voltages in M1 or M2). Neither is a change of vb2.

## Sizes kept

M2R is 8/0.13 um in four 2 um fingers, M2R1 stays 6/0.13 um in three fingers, and the stack is four devices of 1.84/0.13 um in four fingers. The headroom bench then gives the following (schematic core).

| Corner | x_spare_v | m2_trough_spare_v |
|---|---|---|
| tt | 0.074 | 0.054 |
| ss_cold | 0.083 | 0.078 |
| ss_hot | 0.088 | 0.022 |
| ff_cold | 0.052 | 0.067 |
| ss_bcs_cold | 0.052 | 0.019 |
| ss_bcs_hot | 0.056 | -0.016 |
| ff_wcs_hot | 0.100 | 0.028 |
| ff_bcs_hot | 0.065 | -0.019 |
| tt_high_hot | 0.076 | 0.045 |

dr16_m2_trough stays missed at ss_bcs_hot and ff_bcs_hot. The deficit does not compress the stage at -24 dBm, because the p1db bench on the schematic core gives -18.12 dBm at ss_bcs_hot and -18.14 dBm at ff_bcs_hot with these sizes. Over 12 mismatch samples at ss_bcs_cold (100 um M2) vb2 moved by only 2 mV, but x over vdss spread from 0.037 to 0.085 V, because the core's loop left the common mode of sp and sn up to 63 mV from vcm in one sample.

## Later change

vcm is now taken partly from a follower on vb2, so that less of it follows the sheet corner, and that closes dr16_m2_trough at every corner and crossing. The stack was widened to 1.9 um with it, which leaves x 0.052 V over M1's saturation voltage at ff_cold. The attempts and their figures are in the note Output common mode and the resistor corner.
