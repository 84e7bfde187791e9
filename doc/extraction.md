# Extraction of the drawn core

lna_core is drawn in Magic (layout/lna_core.tcl), and every whole-amplifier row simulates its extraction with capacitance only. The ladder, follower and bias stay schematics.

## The netlist the rows simulate

`make extraction` runs `signoff extract signoff/lna_core.toml lna_core`, which writes Magic's netlist to build/extracted/lna_core.spice. Magic writes each finger as a one-finger device with pre_layout=0, 599 transistors in all. layout/merge_fingers.py then writes build/extracted/lna_core_merged.spice, the netlist that the rampart and rampart_crossings configurations name as the core's `extracted`. It holds 17 transistors, and the benches run two to four times faster on it than on Magic's own netlist (the CPU times are given below).

Fingers are merged when they share gate, body, model, w, l, pre_layout and every other parameter, and connect the same pair of source and drain nets in either order. Each group becomes one instance of Magic's own one-finger device:

| Parameter | Merged device |
|---|---|
| w, l, pre_layout | as Magic wrote them for each finger |
| m | the number of fingers |
| ad, pd | mean over the group of the junction on the first finger's drain net |
| as, ps | mean over the group of the junction on the first finger's source net |

Fingers of unequal width stay in separate groups. A finger with ng or m other than 1 stops the merge with an error.

The PDK's sg13_lv_nmos and sg13_lv_pmos pass m to the PSP model's mult, which scales the currents and charges of one finger, and the mismatch model divides the threshold sigma by sqrt(m w l). One instance with m=N is therefore the same device as its N fingers, mismatch included. Note that one device with ng=N is not, because the PDK's model treats a multi-finger device differently from separate fingers. The earlier merge to ng=N with pre_layout=1 read 0.15 dB more gain than Magic's netlist (below).

## Comparison with Magic's own netlist

`make fingers` holds the merged netlist to Magic's own, and `make check` runs it before the sign-off. It runs the ac and noise testbenches with `signoff sim` at tt and ss_hot, once on signoff/rampart.toml and once on a generated copy (build/fingers/rampart_magic.toml) whose lna_core `extracted` is build/extracted/lna_core.spice. Each run must have simulated the netlist it was given. The figures go to the terminal and to build/fingers/fingers.md. The target fails if a run fails or a figure is missing, or if a difference exceeds its limit:

| Figure | Largest difference, merged against Magic's own |
|---|---|
| gain_max_db | 0.05 dB |
| s11_worst_db | 0.2 dB |
| nf_max_db | printed, not judged |

The last run, by `make fingers` at commit 6d926d6 with uncommitted changes in the tree (this merge among them), took 51 s with two simulations at a time and passed:

| Figure | Corner | Merged, dB | Magic's own, dB | Difference, dB |
|---|---|---|---|---|
| gain_max_db | tt | 18.8587 | 18.8587 | 0.0000 |
| gain_max_db | ss_hot | 17.0114 | 17.0114 | 0.0000 |
| s11_worst_db | tt | -14.4292 | -14.4292 | 0.0000 |
| s11_worst_db | ss_hot | -9.5079 | -9.5079 | 0.0000 |
| nf_max_db | tt | 3.0927 | 3.0927 | 0.0000 |
| nf_max_db | ss_hot | 4.0757 | 4.0757 | 0.0000 |

The benches print four decimals, so the two netlists agree to better than 0.0001 dB. The CPU time of each run was:

| Bench | Corner | Merged, s | Magic's own, s |
|---|---|---|---|
| noise | tt | 6.9 | 24.3 |
| noise | ss_hot | 6.4 | 23.3 |
| ac | tt | 4.6 | 11.9 |
| ac | ss_hot | 4.5 | 11.1 |

On the same tree the earlier ng=N merge read 19.0059 dB of gain_max and -14.186 dB of S11 at tt in the ac testbench, which this comparison would have failed.

## Wire resistance

The capacitance-only extraction cannot show what the wires' resistance costs, for example a supply that runs through single vias. `make rc-record` extracts the core with `parasitics = "rc"`, runs the same testbenches on it and solves each key net's resistance. It runs outside CI and takes five to seven minutes. Its results and limits are given in the record "Wire resistance of the drawn core".
