# Follower sink mirror at short length

With the push-pull sink M7 at 22/0.13 um (16 fingers) and vbs taken from a plain diode, one 1.375 um finger of M7 carrying 50 uA, the follower bench at tt gave 0.79 mA per side instead of the 1.1 mA that the width ratio promises. The diode sits at its own VGS of 0.67 V, while M7's drain sits at the output level of 0.49 V, and at L 0.13 um the drain-induced barrier lowering of the two devices differs by that much. The ac bench gave a least gain of 19.31 dB at tt, 17.31 dB at ss_hot and 15.68 dB at ss_bcs_hot with that bias.

The diode is now the lower half of a replica follower. Its drain is held by MC, a copy of M6 whose gate is at vbf and whose body is its source, so the copy's drain sits at the follower's output level, and its gate is fed from the drain of MC (a wide-swing mirror). MPS gives 75 uA, and the follower bench gives 1.31 mA at tt, 1.15 mA at ss_cold, 1.21 mA at ss_hot and 1.42 mA at ff_cold. Over 30 mismatch samples at ss_cold the current spreads with a sigma of 0.077 mA, most of it from the one-finger copy.

## Width of M7

A 13.5/0.13 um M7 was run against the chosen 22/0.13 um in the whole amplifier with the follower netlist edited. The narrow device gave 19.41 dB at 2.5 GHz at tt even with 2.09 mA per side, against 19.86 dB for the wide one at 1.31 mA, and its saturation voltage at 1.35 mA is 0.31 V against 0.26 V. The higher gm of the wide device outweighs the 10 fF that it adds to the other side's gate. At 16, 22 and 28 um (same mirror ratio) the same run gave 19.56, 19.86 and 19.95 dB at tt for 0.99, 1.31 and 1.62 mA, so width beyond 22 um buys less than its current costs.
