# Least gain at ss_hot

With the wider core and the reworked ladder and follower, the whole-amplifier ac bench gives a least gain of 16.68 dB at tt but 15.06 dB at ss_hot, against the 16 dB floor. At ss_hot the gain at sp falls from 20.1 dB at 100 MHz to 16.8 dB at 2.5 GHz, and the follower takes 1.8 dB more at 2.5 GHz.

The operating point at ss_hot shows a second loss that the gain budget did not carry. M1 runs with 0.26 V across it at 5.5 mA, so its output conductance is 5.5 mS against gm1 of 50 mS. M2 carries only 1.6 mA, so gm2 is 16 mS. The cascode split, the share of gm1 v1 + gm3 v3 that reaches M2, is then -3.2 dB at 2.5 GHz instead of the -0.9 dB of the budget, and the stage has to make up for it with a low-impedance load that the sp capacitance limits.

The split and the load at sp were measured by a node-by-node AC run of the first cut's schematic netlists at sel0 and 2.5 GHz, with 0 V sources placed in series with M2's source and with C4 in a copy of the core netlist (the run is not kept as a bench):

| Figure at 2.5 GHz | tt | ss_hot |
|---|---|---|
| Pins to M1 gates | -0.94 dB | -0.84 dB |
| Cascode split at x | -2.60 dB | -3.24 dB |
| C4 and M4 branch at sp | 113 fF | 114 fF |
| Pins to sp | 18.08 dB | 16.76 dB |
| Pins to outputs | 16.68 dB | 15.06 dB |

The following runs of the ac bench at ss_hot changed one block at a time from the present sizes (least gain in dB):

| Change | Least gain | S11 worst |
|---|---|---|
| none | 15.06 | -11.1 |
| M1 at L 0.16 um, same width and replica | 14.69 | -10.2 |
| M1 at L 0.18 um, 300 or 350 um | 14.56 to 14.66 | -9.4 to -8.9 |
| M2 at 150 um, vb2 unchanged | 15.27 | -11.9 |
| M2 at 200 um, vb2 unchanged | 15.17 | -12.1 |
| M7 at 36 fingers (1.8 mA), M6 unchanged | 15.23 | -11.2 |
| M6 at 80 um | 15.15 | -11.3 |

No single change gains more than 0.2 dB, because each one that raises the mid-band gain adds capacitance at sp or at the pin. Closing the row needs the sp capacitance near the budget's 100 fF, which points at M4's gate seen through C4 (the 113 fF branch above) and M2's drain, or a stage with less loss in the cascode split and in the follower.
