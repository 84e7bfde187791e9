# Push-pull sink width and bias

The push-pull sink was first tried at the planned 13.5/0.13 um against the chosen 22/0.13 um, in the whole amplifier with the follower netlist edited. The narrow device gave 19.41 dB at 2.5 GHz at tt even with 2.09 mA per side, against 19.86 dB for the wide one at 1.31 mA, and its saturation voltage at 1.35 mA is 0.31 V against 0.26 V. The higher gm of the wide device outweighs the 10 fF that it adds to the other side's gate. At 16, 22 and 28 um (same mirror ratio) the same run gave 19.56, 19.86 and 19.95 dB at tt for 0.99, 1.31 and 1.62 mA, so width beyond 22 um buys less than its current costs. From 1.0 to 1.85 mA at 22 um the gain near 2.5 GHz moved by about 0.15 dB, so the current stays near the first cut's.

With vbs from a plain diode, one 1.375 um finger of M7 carrying 50 uA, the follower bench gave 0.79 mA at tt, 0.71 mA at ss_hot and 0.64 mA at ss_cold, and the ac bench a least gain of 19.31 dB at tt, 17.31 dB at ss_hot and 15.68 dB at ss_bcs_hot. The diode sits at its own VGS of 0.67 to 0.81 V while M7's drain sits at the output level, so at L 0.13 um the ratio held only at tt.

The diode is now the lower half of a replica follower. Its drain is held by MC, a copy of M6 whose gate is at vbf and whose body is its source, so the copy's drain sits at the follower's output level, and its gate is fed from the drain of MC (a wide-swing mirror). MPS gives 75 uA, and the follower bench gives 1.31 mA at tt, 1.15 mA at ss_cold, 1.21 mA at ss_hot and 1.42 mA at ff_cold, most of that spread being the PMOS mirror's own. Over 30 mismatch samples at ss_cold the current spreads with a sigma of 0.077 mA, most of it from the one-finger copy.
