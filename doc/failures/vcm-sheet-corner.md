# Output common mode and the resistor corner

vcm is now a MOS level plus a short resistor. MPCM still sends about 100 uA into vcm, but RCM (rppd, 1/9.35 um, 2.4 k) returns it to cmbase instead of vss. cmbase is the source of MFCM, an NMOS follower with its gate on vb2 (12/0.5 um in four fingers), and MNCM (125/2 um, a copy of the iref diode) sinks 250 uA from it, so the follower carries about 140 uA. cmbase is vb2 less one VGS, 0.36 to 0.40 V, so it follows vb2 (and x with it) but not the sheet. Only the 0.22 to 0.29 V across RCM follows the sheet corner, as the swing at sp does through RD. The vb2 stack (MX1 to MX4) is now 1.9 um wide instead of 1.84 um.

## Why vcm had to change

With vcm made as 100 uA through 6 k of rppd, M2's trough spare (dr16_m2_trough) was -0.014 V at ss_bcs_hot and -0.017 V at ff_bcs_hot, and no vb2 can close it (see Cascode node bias from MOS replicas, section M2 at 150 um). A higher vcm at the bcs crossings closes it, but 100 uA through rppd also rises at the wcs corners, where M2's current over the peak signal current (dr1_m2_current) was 1.305 at ff_wcs_hot.

The headroom bench on the extracted core gives M2's trough 0.5 to 0.85 mV per mV of vcm, least at the wcs hot corners. ff_wcs_hot and ff_bcs_hot share transistors, supply and temperature, and only the sheet differs (22%). At ff_wcs_hot the trough needs vcm of 0.652 V or more and a dr1 of 1.32 needs 0.698 V or less, while ff_bcs_hot needs 0.613 V or more. The two crossings must therefore lie 0.035 to 0.085 V apart, against 0.116 V with the old source, so at most about 70% of vcm may follow the sheet. The part that does not must also not fall at 105 C, and it must not rise at ss_cold, where dr1 allows no more than 0.657 V.

## Pin capacitance at ff_bcs_hot

A higher vcm lowers M2's current, and the pin capacitance (dr11_pin_capacitance, at most 700 fF) rises with it. At ff_bcs_hot it rises by about 0.22 fF for each mV of vcm. A scan of RCM's length with the follower in place gave the following.

| vcm at ff_bcs_hot | m2_trough_spare_v | core_cin_ff |
|---|---|---|
| 0.561 V | -0.038 V | 691.6 fF |
| 0.586 V | -0.020 V | 694.2 fF |
| 0.605 V | -0.006 V | 697.5 fF |
| 0.629 V | 0.013 V | 702.8 fF |

Both rows hold only from about 0.613 to 0.617 V there. The stack offers a cheaper lever, because lowering x hands M2 the same room at a smaller cost in capacitance. With RCM fixed, 0.06 um more stack width moved x_spare_v at ff_bcs_hot from 0.070 to 0.063 V, the trough from -0.002 to 0.000 V (vcm fell by 5 mV with vb2) and the pin capacitance not at all. Per mV of trough that is 0.19 fF against 0.30 fF through vcm. The limit is x at ff_cold, which fell from 0.059 to 0.053 V at 1.9 um and to 0.047 V at 1.96 um, so the stack stops at 1.9 um.

## Attempts

Figures are from `signoff sim` runs of the headroom, core and bias benches on the extracted core (signoff/rampart.toml at the four corners, signoff/rampart_crossings.toml at the five crossings), made on the sources of each attempt before commit ee73a00. The kept design's figures agree with the signoff runs of both configurations at commit 2fd1e89.

| Attempt | vcm, least to most | Trough, ss_bcs_hot | Trough, ff_bcs_hot | x_spare, least | dr1, least (ff_wcs_hot) | Pin capacitance, ff_bcs_hot |
|---|---|---|---|---|---|---|
| None (RCM 22.9 um to vss) | 0.532 to 0.706 V | -0.014 V | -0.017 V | 0.052 V | 1.305 | 694.8 fF |
| Triode NMOS 8/1 um, gate on vdd, under RCM of 21.04 um | 0.522 to 0.710 V | 0.002 V | -0.006 V | 0.049 V | 1.297 | 697.4 fF |
| Triode NMOS 8/1 um, gate on vb2, under RCM of 20.34 um | 0.513 to 0.713 V | 0.003 V | -0.001 V | 0.048 V | 1.293 | 698.7 fF |
| Follower 32/0.5 um, 150 uA sink, RCM 2.13 um | 0.538 to 0.650 V | 0.013 V | -0.009 V | 0.046 V | 1.550 | 696.6 fF |
| Follower 12/0.5 um, 200 uA sink, RCM 8.3 um | 0.588 to 0.699 V | 0.026 V | 0.013 V | 0.059 V | 1.371 | 702.8 fF |
| Follower 12/0.5 um, 250 uA sink, RCM 9.35 um, stack 1.9 um | 0.578 to 0.680 V | 0.016 V | 0.003 V | 0.052 V | 1.407 | 699.3 fF |

A triode device in series with RCM holds too little of vcm. Before it leaves its linear region it drops only 0.03 to 0.09 V at 100 uA, and with its gate on vdd that drop also falls at 1.32 V. An operating-point scan of the bias block alone (widths of 2 to 16 um, lengths of 0.5 to 2 um, gate on vdd, vb2 or vbf, RCM set for each) found no size that kept vcm inside the bounds above at all nine corners, and the two runs in the table are the closest. Each lifts ss_bcs_hot past zero but leaves ff_bcs_hot below it, dr1 under 1.3 at ff_wcs_hot and x under 0.05 V at ff_cold.

The first follower was wide and almost all of vcm was MOS level, so the wcs corners lost too much (trough -0.026 V at ff_wcs_hot and -0.007 V at ss_hot) and ff_cold lost x. The second closed dr16 at every corner and crossing, but its pin capacitance at ff_bcs_hot rose over 700 fF. The last one sets ff_bcs_hot inside the window of the section above, with the stack at 1.9 um.

## Sizes kept

MFCM's width sets cmbase and RCM sets the share that follows the sheet, and the two were chosen together to balance the trough at ff_bcs_hot against the pin capacitance there, with ff_wcs_hot's trough and dr1 and ff_cold's x next in line. At L 0.5 um cmbase also holds within 4 mV from -40 to 105 C (0.358 and 0.361 V at ss). At 0.13 um it rose by 50 mV with x, which lifts ff_bcs_hot against ff_cold, and at 1 um it fell by 30 mV. Neither found a width and RCM that met every bound. MNCM draws more than MPCM delivers, so the follower never turns off, and the bias block takes 0.72 mA at tt against 0.58 mA before. The headroom, core and bias benches on the extracted core give the following.

| Corner | bias_vcm_v | m2_trough_spare_v | x_spare_v | core_id2_over_peak | core_cin_ff |
|---|---|---|---|---|---|
| tt | 0.648 | 0.066 | 0.069 | 1.90 | 458.6 |
| ss_cold | 0.623 | 0.075 | 0.076 | 1.43 | 305.3 |
| ss_hot | 0.639 | 0.017 | 0.080 | 1.62 | 609.1 |
| ff_cold | 0.653 | 0.100 | 0.052 | 2.30 | 329.2 |
| ss_bcs_cold | 0.578 | 0.064 | 0.057 | 1.95 | 462.9 |
| ss_bcs_hot | 0.591 | 0.016 | 0.060 | 2.15 | 679.9 |
| ff_wcs_hot | 0.659 | 0.011 | 0.087 | 1.41 | 624.0 |
| ff_bcs_hot | 0.609 | 0.003 | 0.064 | 1.91 | 699.3 |
| tt_high_hot | 0.680 | 0.055 | 0.070 | 2.35 | 564.2 |

The other rows of the core and headroom benches do not move (VGS4 0.548 V and s4 0.413 V at worst, M7's spare 0.140 V). The whole amplifier on the extracted core gives the following.

| Corner | gain_max_db | s11_worst_db | nf_max_db | step_error_db | p1db_dbm | pm_feedback_deg | pm_cm_deg | settle_us |
|---|---|---|---|---|---|---|---|---|
| tt | 19.01 | -14.19 | 3.10 | 0.39 | -17.90 | 69.0 | 54.9 | 3.05 |
| ss_cold | 19.39 | -14.56 | 2.59 | 0.35 | -19.37 | 62.0 | 54.3 | 3.76 |
| ss_hot | 17.20 | -9.54 | 4.05 | 0.44 | -18.68 | 72.5 | 59.7 | 2.85 |
| ff_cold | 20.02 | -13.39 | 2.49 | 0.53 | -17.50 | 65.3 | 54.4 | 3.63 |
| ss_bcs_cold | 18.61 | -14.07 | 2.76 | 0.34 | -18.50 | 70.5 | 56.1 | 2.31 |
| ss_bcs_hot | 16.50 | -8.77 | 4.32 | 0.26 | -17.70 | 81.9 | 60.3 | 1.82 |
| ff_wcs_hot | 17.85 | -10.45 | 3.90 | 0.34 | -18.72 | 69.7 | 56.7 | 1.20 |
| ff_bcs_hot | 17.19 | -9.61 | 4.14 | 0.24 | -17.83 | 76.9 | 57.4 | 1.00 |
| tt_high_hot | 18.13 | -11.33 | 3.77 | 0.36 | -17.01 | 73.6 | 55.9 | 1.90 |

Supply power at tt is 18.40 mW (18.21 mW before). The least Rollett K is 14.1 (ff_cold), IIP3 is -9.54 dBm at tt, and the model's gain error stays at 0.11 to 0.18 dB at the four corners with the model of that commit, which still lacked the follower's input conductance (0.00 to 0.02 dB in the signoff run at commit 2fd1e89).

The trough and the pin capacitance at ff_bcs_hot keep only 3 mV and 0.7 fF. More than that must come from the core, with a lower pin capacitance or more room for M2. MFCM's VT spread (1.6 mV at one sigma) moves vcm by as much. Twenty mismatch samples of the bias block alone at ss_bcs_hot (the kit's mismatch libraries, seeds 1 to 20) gave a spread of 6.1 mV in vcm against 7.8 mV with the old source, and 3.9 mV in vcm less vb2 against 7.1 mV, because cmbase now moves with vb2.
