# Core output pole

With M1 at 228 um, M4 at 60 um and RD at 270 ohm, the whole-amplifier ac bench gave a least gain of 14.43 dB at tt and 12.76 dB at ss_hot against the 16 dB floor. The core alone fell from 19.9 dB at 100 MHz to 16.4 dB at 2.5 GHz (tt). Each side of sp saw 187 ohm against 382 fF, so the pole sat near 2.2 GHz. Of that capacitance, 161 fF is the ladder and follower input, 122 fF is M4's gate seen through C4, and the rest is M2's drain and the wires.

The following changes were made:

| Item | Before | After | Reason |
|---|---|---|---|
| M1 | 228/0.13 um, 114 fingers | 270/0.13 um, 135 fingers | more current through M1 and M3, gm1 + gm3 from 70 to 85 mS at tt |
| C1, R1 | 5 pF, rhigh 2.3 um | 5.9 pF, rhigh 1.94 um | C1 stays 10x the gate, corner stays 4.5 MHz |
| RD | 270 ohm | 258 ohm | keeps DR1 at ss_cold with the larger gm |
| RC, Ccm | 3 k, 1 pF | 6 k, 0.5 pF | less differential load, RC/2 x Ccm stays 1.5 ns |
| M4, M5, R5 | 60 um, 80 um, 216 ohm | 30 um, 40 um, 430 ohm | half the follower current at the same density, so VGS4 is unchanged |
| R2, C2 | 346 ohm, 216 fF | 113 ohm, 0.86 pF | match with the halved gm4 and S11 at ss_hot |

The least gain is now 15.6 dB at tt and 13.9 dB at ss_hot, and the droop of sp in the whole amplifier from 100 MHz to 2.5 GHz fell from 3.5 to 3.3 dB at tt. Power at tt rose from 17.0 to 18.4 mW. The row is still missed, because the gain-bandwidth of the stage is set by gm over the sp capacitance, and more than 40% of that capacitance belongs to the ladder.

The following did not help and were dropped:

- M2 at 50 or 60 um, with its replicas in lna_bias scaled to the same density, removed 36 fF from sp. The lower gm2 let more signal current into M1 and M3 at x, the gain fell by 0.5 dB, and the pin capacitance rose by 70 fF.
- M4 in an isolbox with its body on s4 lowered VGS4 by only 0.04 V at ss_cold. A 30 um M4 at the old current then broke DR2 (0.56 V), and the deep-well junction loaded s4.
- A PMOS active inductor on sp (gate through a 3 k rhigh, AC coupled, biased from the ota net) lowered the mid-band gain by 2.5 dB and gave nothing back at 2.5 GHz.
- A lower RD with the old M1 raised the M2 current but cost 0.9 dB of mid-band gain and 0.5 dB at 2.5 GHz.
