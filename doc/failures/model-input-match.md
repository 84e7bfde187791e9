# Model's input match

The first fit of the input admittance took the feedback path as a plain resistance, Yin = (1 - Av) / Rf + j w Cin. At tt (model bench, `signoff sim signoff/rampart.toml model --corner tt`) it gave Rf = 480 ohm and Cin = 1.7 pF, and the model's worst S11 was -5.4 dB against -14.2 dB from the ac bench. The fit was poor above 1 GHz (Zin 54 ohm at 2.5 GHz against 40 ohm), because C2 across R2 (1.35 pF on 113 ohm) puts a zero near 1 GHz in the feedback path, and M4's gain from sp to s4 is well below 1 (C4's divider and body effect).

The fit now takes Rf = 1/gm4 + R2 || C2, with R2 and C2 from bench copies of the drawn parts, and a gain beta of M4, fitted with gm4 and Cin by least squares over both loads. The same run gives gm4 = 4.8 mS, beta = 0.57 and a worst S11 of -11.9 dB. A pole in M4's output impedance added nothing and was dropped. The remaining gap of about 2 dB, always pessimistic, is recorded in doc/model.md.

## Follower input

The first chain took the follower's input as a capacitance alone. Its least gain over the band then read 0.46 to 0.50 dB below the ac bench at the four corners, and 0.46 dB low at 2.37 GHz at tt, although each block alone fitted within 0.15 dB. The follower pair's input admittance in the model bench has a negative real part that grows as the square of frequency (-0.36 mS at 2.5 GHz, tt), as a source follower with a capacitive load shows at its gate, and it unloads the ladder. With that term fitted (k_in, 1.6e-24 F s at tt) the least gain reads 0.06 to 0.16 dB high and the gain at 1 GHz is within 0.03 dB (model bench at the four corners of signoff/rampart.toml).
