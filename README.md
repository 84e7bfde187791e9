# rampart-lna

rampart-lna is a fully differential, inductorless variable-gain low-noise amplifier for a multi-standard receiver, covering 75 MHz to 2.5 GHz in IHP SG13G2. It runs from the receiver's single supply (1.08 to 1.32 V, -40 to 105 C) on thin-oxide sg13_lv transistors, the PDK's rppd and rhigh resistors and cap_cmim capacitors. Its main figure is a noise figure of 5.0 dB or less at maximum gain.

Each side has a common-source input M1 with a cascode M2 and a split resistive load. A PMOS M3, whose gate is AC-coupled from the input, reuses most of M1's current, so gm1 + gm3 sets the gain. A common-drain follower M4 feeds the output back to the input through R2 and sets the wideband match, Zin = (1 + gm4 R2) / (gm4 (1 + |Av|)). A five-transistor OTA holds the output common mode. Each output drives a five-tap resistive ladder (0 to -24 dB in 6 dB steps) and an isolated NMOS source follower into the 300 fF mixer load.

```
             +-------------------- lna_core --------------------+
 inp ------> | C1/C3 -> M1, M3 -> M2 -> sp -- RD/RC, Ccm         | -- sp --> lna_ladder --> lna_follower --> outp
             |          R2 <- M4 <- C4 <- sp   (M5 sink at s4)   |
             |          common-mode OTA -> both M3 gates         |
 inn ------> | second side, mirror image                        | -- sn --> lna_ladder --> lna_follower --> outn
             +---------------------------------------------------+
 iref --> lna_bias --> vb1 vb2 vb4 vb5 vbt vcm vbf vbs         sel0..sel4 --> both ladders
```

## Results

Every figure below comes from the schematic netlists (no block is drawn yet), from the run `signoff run signoff/rampart.toml` of the present sources at the four corners tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 105 C) and ff_cold (1.32 V, -40 C). The worst corner is named. The limits are the specification's.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| Gain of a 1 GHz tone in transient, sel0, tt | at least 16 dB | 19.28 dB | tt | met |
| Gain of a 1 GHz tone in transient, sel0 | at least 16 dB | 18.34 dB | ss_hot | met |
| Least gain, 75 MHz to 2.5 GHz, sel0 | at least 16 dB | 15.06 dB (16.68 at tt) | ss_hot | missed, open |
| Worst S11 of either side, every setting | at most -8 dB | -11.14 dB | ss_hot | met |
| Worst noise figure, 0.3 to 2.5 GHz, sel0 | at most 5.0 dB | 3.95 dB (3.01 at tt) | ss_hot | met |
| Worst error of the four 6 dB steps | at most 1 dB | 0.70 dB | ss_hot | met |
| Worst step error, 30 mismatch samples | at most 1 dB | 0.32 dB | tt | met |
| Input P1dB, 1 GHz, sel0 | at least -24 dBm | -18.39 dBm | ss_cold | met |
| Supply power | at most 20 mW | 18.41 mW | tt | met |
| Phase margin, feedback loop, inputs open | at least 45 deg | 66.4 deg | ss_cold | met |
| Phase margin, common-mode loop | at least 45 deg | 54.8 deg | ss_cold | met |
| Least Rollett K, 10 MHz to 10 GHz | above 1 | 14.8 | ff_cold | met |
| Start-up settling after the supply ramp | at most 10 us | 3.85 us | ss_cold | met |
| Model against transistors, gain at 1 GHz | at most 1 dB | none, the model is not built | | open |
| Least gain, 75 MHz to 2.5 GHz (stretch) | at least 20 dB | 16.68 dB | tt | missed |
| IIP3, two tones near 1 GHz (stretch) | at least -14 dBm | -9.00 dBm | tt | met |

The gain at 1 GHz in the five settings is 19.28, 13.32, 7.36, 1.38 and -4.62 dB at tt (ac bench), and the worst noise figure over 0.3 to 2.5 GHz is 3.01, 6.92, 11.87, 17.42 and 23.30 dB (noise bench), from the same run. The project also holds four rules of its design review as rows on the core testbench, and all four are met: M2 carries 1.38 times the peak signal current at ss_cold, M4's gate-source voltage is 0.545 V and its source sits at 0.409 V at ss_cold, and a pin carries 571 fF at ss_hot.

The rows that are not met, and the parts that are not built yet, are listed with their figures in signoff/pending. That list is printed by every `make check`.

## Pins

| Pin | Direction | Level | Description |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | single supply |
| inp, inn | input | AC-coupled off chip | RF input, 50 ohm per side, 100 ohm differential |
| outp, outn | output | 0.3 to 0.6 V DC | RF output into 300 fF per side |
| iref | input | 100 uA into the pin | bias reference |
| sel0 to sel4 | input | CMOS, one-hot | gain select, sel0 is maximum gain |

With no select high the output is muted, and with two high the gain lies between the two settings. Neither is a supported code.

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf cells lna_core, lna_ladder, lna_follower and lna_bias |
| spice/ | the top level rampart_lna |
| benches/ | ngspice testbenches, one for each figure group, and one short bench for each block |
| rampart/ | measurements in Python (loop gain, Rollett K, noise figure, compression, intercept) |
| signoff/ | the sign-off configuration, its locked limits and the list of open items |
| tests/ | pytest tests of the measurements and of the PDK's noise in .noise |
| doc/ | the design review table and the notes on design failures |

## Setting up and running

You need xschem, ngspice 45, the IHP SG13G2 PDK under PDK_ROOT, Python 3 with the packages in requirements.txt, and the `signoff` command. `signoff` is a tool that this project needs and does not contain. It runs the testbenches at every corner and holds each figure to its limit. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failed only rows that are listed in signoff/pending.

```
make          # netlist the schematics, run tran and ac at tt, print their table
make check    # the tests, then signoff run on each configuration in signoff/
```

`.ci/run` installs what the build uses and runs `make check`. To run one testbench at one corner while you design, use `signoff sim signoff/rampart.toml BENCH --corner tt`.

## References

- C. Vassou, F. Plessas, N. Terzopoulos, "A variable gain wideband CMOS low-noise amplifier for 75 MHz - 3 GHz wireless receivers".
- R. A. Cojan, C. Murtaza, "A Matching Network Free Approach in Designing Inductorless Low Noise Amplifiers with Programmable Gain for FM-Radio Receivers".
