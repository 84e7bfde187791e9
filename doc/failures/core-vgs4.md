# Follower gate-source voltage at ss_cold

With M4 at 30 um (15 fingers, L 0.5 um) the follower needed a VGS4 of 0.60 V at ss_cold, and s4 sat at 0.37 V. This was seen with lna_bias feeding lna_core at ss_cold (DR2 asks for under 0.55 V and 0.4 V or more). The device ran at 17 uA/um, and its source sits 0.45 V above its body, so the threshold is raised by body effect. The bias replica also lost current, because its PMOS source had only 0.11 V across it at 1.08 V.

M4 was widened to 60 um (30 fingers) and its replica in lna_bias to 4.5 um, and RS4 was raised to 12.6 kohm. The same run now gives 0.545 V and 0.41 V.

M4 later went back to 30 um (15 fingers) at half the follower current, with M5 at 40 um and R5 at 430 ohm, so that its gate loads sp less (doc/failures/core-bandwidth.md). The density, and so VGS4, stayed the same. vb4 is now set down from vdd by RB4 (rppd 1/15.4 um) and MN4 (12/2 um) in lna_bias. The signoff run of signoff/rampart.toml at commit 5216ce9 gave a largest VGS4 of 0.546 V (row dr2_vgs4) and a least s4 of 0.413 V (row dr2_vs4), and the crossings record in doc/crossings.md gives 0.548 V at ss_bcs_cold.
