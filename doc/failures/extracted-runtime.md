# Run time of the extracted core

Magic writes lna_core's extraction with one transistor for each finger: 599 MOS instances against the schematic's 17, with 523 wiring capacitors. The p1db bench on that netlist took 9 min 44 s at ss_cold on one core (`signoff sim signoff/rampart.toml p1db --corner ss_cold`), against about 46 s on the schematic, so the whole sign-off with its crossings and faults would not fit the 30 minutes of CI.

The whole-amplifier rows therefore simulate the same extraction with each transistor's fingers merged into one kit device (layout/merge_fingers.py, `make extraction`, the `extracted` key of lna_core in signoff/rampart.toml). Every wiring capacitor of Magic's netlist is kept, and signoff checks that the merged netlist matches the schematic. The same p1db run then takes 70 s.

The merged devices are given pre_layout=1. With pre_layout=0, which Magic writes, the kit's multi-finger model leaves out the gate overlap and fringe that the extraction does not hold: M1 alone showed 207 fF of gate capacitance (tt, ng=135) against 314 fF for the 135 single-finger devices and 303 fF with pre_layout=1. On the whole amplifier at tt the three forms read as follows (ac bench, first-cut follower):

| Core netlist | Least gain, sel0 | Worst S11 |
|---|---|---|
| Magic's, one device a finger | 16.00 dB | -11.68 dB |
| fingers merged, pre_layout=0 | 16.72 dB | -14.43 dB |
| fingers merged, pre_layout=1 (used) | 16.11 dB | -11.48 dB |
| schematic, no wire loads | 16.90 dB | -13.43 dB |

The merged form with pre_layout=1 reads 0.1 dB more gain than Magic's own devices and 0.2 dB worse S11, and the core bench gives it 783 fF per input at ss_hot against 710 fF, so it errs on the side of the input match.
