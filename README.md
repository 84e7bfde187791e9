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

Every figure below comes from `signoff run signoff/rampart.toml` at commit 2fd1e89, which ended SIGNOFF PASS. lna_core is extracted from its layout there (Magic's extraction with each transistor's fingers merged), and the ladder, follower and bias are schematics. The run covers the four corners tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 105 C) and ff_cold (1.32 V, -40 C), and the worst corner is named. The limits are the specification's. doc/datasheet.md gives min, typ and max of the same run, and its plots.

| Row | Limit | Worst figure, extracted core | Where | Status |
|---|---|---|---|---|
| Gain of a 1 GHz tone in transient, sel0, tt | at least 16 dB | 22.47 dB | tt | met |
| Gain of a 1 GHz tone in transient, sel0 | at least 16 dB | 21.47 dB | ss_hot | met |
| Least gain, 75 MHz to 2.5 GHz, sel0 | at least 16 dB | 17.20 dB | ss_hot | met |
| Worst S11 of either side, every setting | at most -8 dB | -9.54 dB | ss_hot | met |
| Worst noise figure, 0.3 to 2.5 GHz, sel0 | at most 5.0 dB | 4.05 dB | ss_hot | met |
| Worst error of the four 6 dB steps | at most 1 dB | 0.53 dB | ff_cold | met |
| Worst step error, 30 mismatch samples | at most 1 dB | 0.43 dB | tt | met |
| Input P1dB, 1 GHz, sel0 | at least -24 dBm | -19.37 dBm | ss_cold | met |
| Supply power | at most 20 mW | 18.40 mW | tt | met |
| Phase margin, feedback loop, inputs open | at least 45 deg | 62.0 deg | ss_cold | met |
| Phase margin, common-mode loop | at least 45 deg | 54.3 deg | ss_cold | met |
| Least Rollett K, 10 MHz to 10 GHz | above 1 | 14.1 | ff_cold | met |
| Start-up settling after the supply ramp | at most 10 us | 3.76 us | ss_cold | met |
| Model against transistors, gain at 1 GHz | at most 1 dB | 0.02 dB | ss_hot | met |
| Least gain, 75 MHz to 2.5 GHz (stretch) | at least 20 dB | 19.01 dB | tt | missed |
| IIP3, two tones near 1 GHz (stretch) | at least -14 dBm | -9.54 dBm | tt | met |

The same run holds the design review's rules as rows, all met: M2 carries 1.43 times the peak signal current (ss_cold), VGS4 is 0.546 V and s4 sits at 0.413 V (ss_cold), a pin carries 609 fF (ss_hot), the output sits 0.140 V over M7's saturation voltage (ss_cold), x sits 0.052 V over M1's (ff_cold), and M2 keeps 0.017 V over its saturation voltage at the trough of a -24 dBm swing (ss_hot). Both planted circuit faults are caught: the OTA's inputs exchanged inside lna_core fail the function row (-27.2 dB at ff_cold), and C7 taken from its own side in the top level fails the model's row (10.7 dB at tt).

The model (rampart/model.py, described in doc/model.md) is fitted at each corner to block runs of the extracted core, the ladder's parts and the follower pair, made by the model bench (rampart/fit.py). Its maximum gain at 1 GHz is within 0.04 dB of the whole amplifier at the four corners and the five crossings (doc/model_records.md, made by `make model-records`). Its S11, noise figure and compression are coarser and are printed as the model's own figures beside the transistors'.

`signoff run signoff/rampart_crossings.toml` runs the same extracted core at five crossings of transistors against passives, and ended SIGNOFF PASS at the same commit. Its least gain is 16.50 dB and its worst S11 -8.77 dB (both ss_bcs_hot). Two of its rows hold with little room at ff_bcs_hot: M2's trough spare is 0.003 V and a pin carries 699.3 fF against 700 fF. `make crossings` records the block benches, loops and start-up at the crossings in doc/crossings.md.

The drawn core (layout/lna_core.tcl, 41,566 um2) passes DRC, LVS and extraction in `signoff run signoff/lna_core.toml`, which ended SIGNOFF PASS at the same commit, and its layout fault (a via left out) is caught by LVS. The items that are not met, all of them budgets of the plan or a stretch row, are listed in signoff/pending, which every `make check` prints.

## Pins

| Pin | Direction | Level | Description |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | single supply |
| inp, inn | input | AC-coupled off chip | RF input, 50 ohm per side, 100 ohm differential |
| outp, outn | output | 0.35 to 0.62 V DC | RF output into 300 fF per side |
| iref | input | 100 uA into the pin | bias reference |
| sel0 to sel4 | input | CMOS, one-hot | gain select, sel0 is maximum gain |

With no select high the output is muted, and with two high the gain lies between the two settings. Neither is a supported code.

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf cells lna_core, lna_ladder, lna_follower and lna_bias, with their symbols |
| layout/ | the Magic script of lna_core, its resistor layers and the finger merge of its extraction |
| spice/ | the top level rampart_lna |
| benches/ | ngspice testbenches, one for each figure group, and one short bench for each block |
| rampart/ | the behavioural model and its fitting bench, measurements in Python (loop gain, Rollett K, noise figure, compression, intercept), the records and the datasheet generator |
| signoff/ | the sign-off configurations (whole amplifier, crossings, drawn core), the locked limits and the list of open items |
| tests/ | pytest tests of the measurements and of the PDK's noise in .noise |
| doc/ | the datasheet, the design review table, the records of the crossings and the model, and the notes on design failures |

## Setting up and running

You need xschem, ngspice 45, Magic, the IHP SG13G2 PDK under PDK_ROOT, Python 3 with the packages in requirements.txt, and the `signoff` command. `signoff` is a tool that this project needs and does not contain. It runs the testbenches at every corner and holds each figure to its limit. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failed only rows that are listed in signoff/pending.

```
make          # netlist the schematics, run tran and ac at tt, print their table
make check    # the tests, then signoff run on each configuration in signoff/
make layout   # draw lna_core into build/layout
make crossings  # block benches, loops and start-up at the crossings, outside CI
make model-records  # the model at the corners and crossings, with IIP3 against tone spacing
make datasheet  # doc/datasheet.md and its plots from the runs in build/signoff
```

`.ci/run` installs what the build uses and runs `make check`. To run one testbench at one corner while you design, use `signoff sim signoff/rampart.toml BENCH --corner tt`.

## References

- C. Vassou, F. Plessas, N. Terzopoulos, "A variable gain wideband CMOS low-noise amplifier for 75 MHz - 3 GHz wireless receivers".
- R. A. Cojan, C. Murtaza, "A Matching Network Free Approach in Designing Inductorless Low Noise Amplifiers with Programmable Gain for FM-Radio Receivers".
