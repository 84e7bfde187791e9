# Input match at the top of the band

With R2 at 415 ohm and no C2, the core bench at tt gave S11 of -8.0 dB at 2.2 GHz. The real part of the pin impedance rose from 72 to 98 ohm as the stage gain fell with frequency.

R2 was lowered to 346 ohm and C2 (216 fF of cap_cmim) was placed across it as a phase lead. The core bench at tt now gives -13.8 dB, and the pin capacitance at 2.5 GHz is 0.50 pF.
