# Ladder step error at 2.5 GHz

With the switches at 8, 4.4, 2.2, 1.8 and 1.6 um and compensation caps of 100, 95, 70, 155 and 155 fF, the steps bench gave a step error of 1.09 dB at tt and 1.22 dB at ff_cold, and up to 1.26 dB over 30 mismatch samples. The low settings came out up to 1.1 dB too high at 2.5 GHz.

Two effects were behind it. The caps were far from the 1:2:4:8:8 ratio of the string, so at 2.5 GHz t3 and t4 sat well above their resistive ratios. And in sel0 the out node (about 80 fF) hangs on sp through M0 alone, while in the other settings the string shields sp from it. Because sp already carries about 250 fF behind about 200 ohm, that load costs sel0 about 1.2 dB at 2.5 GHz that the low settings do not lose.

The caps now follow the string ratio at 6.3, 12.6, 25, 50 and 50 fF. They must stay small. With caps of the same order as the out node, a selected tap becomes a capacitive divider with it, and at ss_hot the low settings then lose more than sel0 (over 1.2 dB of error with CA at 100 fF and the caps in ratio). The loss of sel0 is now matched by the pole that each low switch's on-resistance makes with out, so the switches are 5.15, 3.25, 2.25, 1.85 and 1.65 um. A wider M0 costs gain_max, because its junctions on t0 and out outweigh its lower resistance.

The steps bench now gives 0.36 dB at tt, 0.30 dB at ss_cold, 0.61 dB at ss_hot and 0.56 dB at ff_cold, and at most 0.69 dB over 30 mismatch samples at every corner. The out node carries 79 fF, follower included.

The ladder bench drove the ladder from 200 ohm alone and so could not show the loss of sel0. It now places 250 fF on in, and takes the input resistance from the current into the ladder. Its step error agrees with the steps bench only at tt (0.53 dB against 0.36 dB), because its source does not follow the corners.
