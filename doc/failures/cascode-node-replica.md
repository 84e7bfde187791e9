# Cascode node bias from MOS replicas

vb2 first came from 50 uA through M2's replica and an rppd resistor (RX) below it, so the cascode node x followed the resistor corner. An operating point of the whole amplifier at ss_bcs_hot gave x 0.197 V against a vdss of 0.212 V for M1 (-0.015 V), and ss_bcs_cold and ff_bcs_hot gave 0.000 and 0.017 V over vdss.

RX is now a triode stack with its gates on vb2 (a self-biased cascode bias), so x2 sits at a fixed fraction of the replica's overdrive. The stack is four NMOS in series, each 1.4/0.13 um in four fingers, which matches the 0.35/0.13 um single device that the ratio asks for at 16 times its area. A single 1.68/0.52 um device of the same W/L ran far stronger than its ratio (short-channel mobility) and left x 0.04 to 0.14 V below vdss. The level is steep in the width: at 0.42, 0.6 and 0.8 um for a single short device, x over vdss at ss_bcs_hot was 0.050, 0.004 and -0.039 V.

x still moves with the resistor corner, because M2's current is (vdd - vcm) / RD and its VGS follows that current. A lower x gains M2 headroom, so the stack trades x against M2's own spare at the bcs crossings:

| Stack finger width | x over vdss, worst | M2 spare, worst |
|---|---|---|
| 1.5 um | 0.049 V (ss_bcs_cold) | 0.051 V (ff_bcs_hot) |
| 1.4 um | 0.056 V (ss_bcs_cold) | 0.041 V (ff_bcs_hot) |
| 1.3 um | 0.062 V (ss_bcs_cold) | 0.030 V (ff_bcs_hot) |

The stack is at 1.4 um. The p1db bench gives -18.3 dBm at ss_bcs_hot and -18.4 dBm at ff_bcs_hot with the 1.5 um stack, so M2's small spare at DC does not compress the stage at -24 dBm. Over 12 mismatch samples at ss_bcs_cold vb2 moves by only 2 mV, but x over vdss spreads from 0.037 to 0.085 V. That spread comes from the common mode of sp and sn, which the core's loop leaves up to 63 mV from vcm in one sample, so that M2's current moves by 10%.
