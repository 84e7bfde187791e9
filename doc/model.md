# Behavioural model

The model in rampart/model.py predicts the gain of every setting, the input match, the noise figure and the compression of rampart-lna from a few parameters per block. The model bench (rampart/fit.py, bench `model` of signoff/rampart.toml) fits those parameters at the corner in hand and compares the model with the whole amplifier on the maximum gain at 1 GHz (row model_gain, at most 1 dB).

## Equations

Each side of the input stage is a Norton source at sp. Its transconductance carries the cascode split as a pole, and its output is loaded by the ladder.

| Quantity | Equation | Source |
|---|---|---|
| Stage gain | Av = -(gm1 + gm3) / (1 + j f / f_split) / (g_out + j w c_out + Y_ladder) | "A variable gain wideband CMOS low-noise amplifier for 75 MHz - 3 GHz wireless receivers", section II.A, equation (1), with the split written as a pole |
| Input impedance | Zin = (1 + gm4 Z2) / (gm4 (1 + beta (-Av))), in parallel with Cin, Z2 = R2 with C2 across it | the same paper, section II.A, equation (2), with beta for M4's gain |
| Ladder | nodal analysis of the drawn sections (2, 1, 1/2, 1/4 and 1/4 units) with their capacitors, the switch of the selected tap and the off switches at the output; taps 2^-k, input resistance Rm = 4 units | the schematic of lna_ladder; the paper's Rm = 2/3 RATT (section II.C) belongs to another ladder |
| Follower | A = (gm6 + gm7x) / (g_out + j w (c_out + 300 fF)), gm7x being M7's gm through C7, and gm6 - gm7x when C7 comes from the same side | push-pull sink of the plan |
| Follower input | Yin = j w Cin - w^2 k_in, the negative conductance that a follower with a capacitive load shows at its gate (k_in near Cgs6 CL / gm6) | the source follower's input admittance |
| Noise figure | F = 1 + abs(1 + Rs/Rf + j w Cin Rs)^2 vA^2 / (4kT0 Rs) + abs(Rs/Rf)^2 vF^2 / (4kT0 Rs) + Rs iM5^2 / (4kT0) + post-stage noise, Rf = 1/gm4 + Z2 | derived from the small-signal circuit; the paper's section II.A describes the partial cancellation of the in-loop noise and M5 outside the loop |
| Compression | each side of sp swings linearly until M2 reaches its saturation voltage at the trough (or its current is gone at the crest); P1dB is where the fundamental of the differential output has lost 1 dB | headroom rule DR16 |
| IIP3 | a cubic with the same 1 dB swing as the limiter, k = 0.145 / swing^2, with the linear chain at each tone and at the product | textbook relation of a cubic's 1 dB point and intercept |

vA^2 = 4kT (gamma / gm + 1 / (gm^2 RL)) holds M1, M3 and the load, vF^2 = 4kT (Re Z2 + gamma / gm4) holds R2 and M4, and M5's current reaches the pin divided by 1 + gm4 (R2 + Rs/2). gamma is 1.

## Fits

| Block | Run | Parameters |
|---|---|---|
| lna_core with lna_bias and the top level's wire stubs | AC with sp open and with 200 ohm per side; copies of R2, RD, RC, R5, C2 and M2 on the stage's nets | gm, f_split, g_out, c_out from the Norton of the two loads; gm4, beta, Cin from the input admittance; M2's current and its spare at sp |
| ladder parts | copies of the resistor unit, the capacitors and each switch path, on and off | unit resistance, capacitances, switch resistances and capacitances |
| lna_follower pair, wired push-pull in the bench | AC in differential and common mode, each with 300 and 600 fF | gm6 and gm7x from the two modes, g_out and c_out from the two loads, Cin and k_in from the input admittance |
| whole amplifier | AC at sel0 | the transistors' gain at 1 GHz for error_db |

The follower pair is wired in the bench, not taken from the top level, so a slip in the top level's wiring (the planted fault tests/faults/top_c7_same_side.patch) moves the whole amplifier and not the model.

## Accuracy

doc/model_records.md holds the model at the four corners and the five crossings, and the signoff runs of signoff/rampart.toml and signoff/rampart_crossings.toml at commit 2fd1e89 hold the transistors' figures. The maximum gain at 1 GHz is within 0.04 dB of the transistors everywhere, and the least gain over the band reads 0.06 to 0.16 dB high. S11 reads 0.4 to 2.3 dB worse than the transistors (-7.3 dB at ss_hot against -9.5 dB). The noise figure at 1 GHz reads 0.6 to 0.9 dB above .noise, because gamma is taken as 1 for every device. P1dB is the coarsest figure. It lies from 2.9 dB above the p1db bench (ss_cold, -16.5 against -19.4 dBm) to 4.5 dB below it (ff_bcs_hot, -22.4 against -17.8 dBm), because the limiter knows only M2's trough, while the transistors compress softly in M1 and M3 and M2 leaves saturation gradually.
