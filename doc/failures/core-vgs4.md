# Follower gate-source voltage at ss_cold

With M4 at 30 um (15 fingers, L 0.5 um) the follower needed a VGS4 of 0.60 V at ss_cold, and s4 sat at 0.37 V. This was seen with lna_bias feeding lna_core at ss_cold (DR2 asks for under 0.55 V and 0.4 V or more). The device ran at 17 uA/um, and its source sits 0.45 V above its body, so the threshold is raised by body effect. The bias replica also lost current, because its PMOS source had only 0.11 V across it at 1.08 V.

M4 was widened to 60 um (30 fingers) and its replica in lna_bias to 4.5 um, and RS4 was raised to 12.6 kohm. The same run now gives 0.545 V and 0.41 V.
