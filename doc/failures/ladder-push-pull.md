# Ladder steps with the push-pull follower

With the push-pull follower and the ladder of the first cut (switches 5.15, 3.25, 2.25, 1.85 and 1.65 um), the steps bench gave a step error of 0.50 dB at tt but 1.30 dB at ss_hot, 1.31 dB at ss_bcs_hot and 1.06 dB at ff_wcs_hot. Every low setting lost about 1.2 dB more than sel0 at 2.5 GHz at ss_hot, while the deep settings gained 0.2 dB too much at tt. The follower input now carries M7 of the other side, with its drain in antiphase. The follower bench gives 69 fF per side, and with the 10 fF tap route the out node carries 80 fF of follower load, where the ladder bench had 60 fF before. The low settings were balanced against sel0 by the pole of each switch's on-resistance with that node, and the on-resistance rises by about half from tt to ss_hot, so the larger node spread the error over the corners.

The following runs of a copy of the steps deck show the step error at tt and ss_hot:

| Ladder | tt | ss_hot |
|---|---|---|
| First cut | 0.50 dB | 1.30 dB |
| M1 to M4 at 1.5 times | 0.81 dB | 0.60 dB |
| M1 to M4 at 2 times | 1.13 dB | 0.96 dB |
| M1 to M4 at 2 times, ideal 50 to 200 ohm in series | 0.49 dB | 0.79 dB |
| Present | 0.33 dB | 0.39 dB |

A wider switch cuts the on-resistance's share of the pole, and an rppd resistor in series with the deep switches supplies the rest. The rppd follows the sheet corner of RD, which sets the loss of sel0. The switches are 4.65, 6, 3.5, 3.5 and 3 um, each in two fingers with the shared drain on out, which gave 0.1 to 0.15 dB more gain_max than single fingers. RS3 (2/0.6 um, about 110 ohm) and RS4 (2/0.8 um, about 135 ohm) sit between t3 and t4 and their switches. The compensation capacitors keep the string ratio. Resizing them moved the worst error by 0.01 dB.

The steps bench now gives 0.33 dB at tt (0.37 dB over 30 mismatch samples), 0.29 dB at ss_cold, 0.39 dB at ss_hot (0.47 dB) and 0.46 dB at ff_cold (0.50 dB), and 0.17 to 0.33 dB at the crossings. The remaining spread is that of sel0 against the rest. sel0 loses more than the low settings at ff_cold and less at ss_hot, and only a narrower M0 moves it, at the cost of gain_max. gain_max fell by about 0.1 dB at every corner against the first-cut ladder. The ladder bench gives 100.1 fF on out at tt, of which 80 fF is the follower pair and its tap route.
