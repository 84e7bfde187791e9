# Wiring capacitance of the drawn core

The first layout of lna_core used the kit generator's contacts on every finger, with each drain and source contacted over its full width, a via1 stub on each strip and gate contacts on both ends of each finger. `signoff extract signoff/lna_core.toml lna_core` then gave 200 fF on each x and 50.5 fF on each sp, against allowances of 40 fF and 30 fF. Most of it was coupling between neighbouring drain and source strips, about 0.6 fF per finger gap: 85 fF from M1's 135 fingers to vss, 46 fF from M3's to vdd and 30 fF from M2's between sp and x. The core bench on that extraction read 17.39 dB of gain at 2.5 GHz, an S11 of -11.81 dB and 647 fF at each input at tt, against 18.51 dB, -15.70 dB and 431 fF on the schematic without wire loads.

Two changes to M1, M2 and M3 bring this down. Their drains and sources are contacted over 60% of each finger, with the drain and source vias on opposite halves of the finger, so that the via1 stubs of neighbouring strips no longer run side by side. Each finger has a gate contact on one end only, and the drains take the half of the finger away from it. The same extraction now gives 91 fF on each x and 29.1 fF on each sp (2.7 fF of it to g4, in parallel with C4).

## Input capacitance at ss_hot

With the whole amplifier simulating the extracted core (fingers merged, pre_layout=1), row dr11_pin_capacitance of signoff/rampart.toml read 714.3 fF at ss_hot against its 700 fF limit. The figures below come from `make netlists extraction`, then `signoff sim signoff/rampart.toml core --corner ss_hot` and `signoff sim signoff/rampart.toml ac --corner ss_hot`.

Small capacitors added on both sides of a copy of the extracted netlist show what each fF of wiring costs at the pin at ss_hot:

| 1 fF added between | Pin capacitance | Gain at 2.5 GHz |
|---|---|---|
| inp and vss | +1.0 fF | 0 |
| g1p and vss | +0.83 fF | -0.001 dB |
| g3p and vss | +0.92 fF | 0 |
| g1p and xp, or g3p and xp | +2.6 fF | -0.003 to -0.005 dB |
| g1p and xn, or g3p and xn | -1.9 fF | 0 |
| inp and inn (one capacitor) | +2.0 fF | 0 |
| xp and vss | -0.46 fF | -0.002 dB |
| sp and vss | -0.32 fF | -0.014 dB |

Gate-to-x coupling is the dearest, because the Miller gain to x multiplies it. Capacitance at x or sp lowers the pin capacitance but costs gain at the band edge, so cutting it does not help this row. The MIM bottom plates (10.4 fF each to the substrate) already face g1p and g3p, which are cheaper than inp, and a wider bottom plate to catch the top plate's fringe adds more at the gate than it takes from inp (1.14 fF against 0.31 fF per unit for 1 um). On narrow wires the fringe dominates and is nearly the same from Metal3 to TopMetal2, so only shorter routes help.

The attempts, in order, with the core bench (pin capacitance, worst S11, gain at 2.5 GHz) and the ac bench (least gain, worst S11), all at ss_hot:

| Attempt | Pin C | Core S11 | Core gain | Least gain | S11 |
|---|---|---|---|---|---|
| before | 714.3 fF | -9.62 dB | 16.70 dB | 14.58 dB | -9.20 dB |
| 1. plates joined over whole sides, M3's top row gated at the bottom | 710.9 fF | -9.64 dB | 16.70 dB | 14.58 dB | -9.23 dB |
| 2. C1 and C3 columns 4 um out, CC's vdd tie on the vdd spine, gate tracks 3 um from the x tracks, C1 link clear of R4 | 701.8 fF | -9.69 dB | 16.70 dB | 14.58 dB | -9.27 dB |
| 3. M3 with 50 fingers of 3 um instead of 75 of 2 um | 698.9 fF | -9.71 dB | 16.68 dB | 14.56 dB | -9.28 dB |
| 4. g1 straight up to the nearest C1 unit, R1 on the C1 link | 697.7 fF | -9.72 dB | 16.69 dB | 14.57 dB | -9.29 dB |
| 5. C4 1.5 um out, a narrower sp bridge, CCM and the g3 riser 1 um further from vss | 698.0 fF | -9.76 dB | 16.72 dB | 14.60 dB | -9.34 dB |

Attempt 1 removes the top plates' fringe across the 3 um gaps (-2.8 fF on inp) and moves M3's gate bar of the top row away from its drains (-0.8 fF from g3p to xp). Attempt 2 takes vdd off the edge of C1's bottom plate (-2.7 fF on g1p), widens the gap between C3 and the compensation capacitors (-2.1 fF from g3p to vdd and from inp to ota) and shortens the g1 route. Attempt 3 costs 1.0 fF and 0.02 dB in the model, and the wider fingers take 3.1 fF from g3p to vdd and 0.5 fF from g3p to xp. Attempt 5 buys back that gain: the C4 plates of the two sides had coupled sp to sn by 1.3 fF, which lowered the gain at the band edge. At tt the same layout reads 565.9 fF, -13.13 dB and 17.85 dB on the core bench, and 16.23 dB and -12.46 dB on the ac bench (581.8 fF, -12.89 dB, 17.83 dB, 16.21 dB and -12.27 dB before).

Per side, the extraction now gives the following wiring (couplings from inp to g1p and g3p, which lie in parallel with C1 and C3, are left out):

| Net | Before | After | Largest parts after |
|---|---|---|---|
| inp | 36.5 fF | 31.4 fF | 24.2 fF to vss, 3.2 fF to s4p |
| g1p | 82.9 fF | 79.1 fF | 66.3 fF to vss, 4.7 fF to xp |
| g3p | 73.4 fF | 67.0 fF | 49.1 fF to vss, 11.4 fF to vdd, 2.4 fF to xp |
| x | 91.2 fF | 87.3 fF | 40.7 fF to vss, 19.3 fF to vdd, 13.3 fF to sp |
| sp | 29.1 fF | 28.8 fF | 13.3 fF to xp, 8.6 fF to vss |

Three changes were tried and dropped. Exchanging the two x tracks across the axis, so that each gate track runs beside the other side's x, shorts the top-row drain straps, which then cross in the same metal3 band. A 1.5 um gap between M1's gate bar and its guard ring takes 0.6 fF off the pin, but the rings of neighbouring rows then overlap. Fewer and wider fingers on M1 raise its current against its replica in lna_bias, whose fingers are 2.2 um wide: 54 fingers of 5 um raise the core's current at ss_hot from 11.4 to 13.8 mA and the pin capacitance by 18 fF in the model alone.

The x nodes still carry about twice their allowance, nearly all of it inside M1 and M3 and between their strap bands. The margin to dr11 at ss_hot is 2 fF. The largest remaining item is M1's gate-to-drain fringe inside the device (4.4 fF, about 11 fF at the pin). A cross-coupled capacitance from each gate to the other side's x would cancel it, but that is a change to the circuit.

## Wider M2 and C2

With M2 at 75 fingers and C2 at 30 um a side, M2's row reaches 45.4 um from the axis, so RD is placed above its outer end and R2, R5 and R1 beside the follower. The larger C2 brought its top plate (inp) within 5.9 um of C4's (sp), and the 0.8 fF between them costs about 3.5 fF at the pin at ff_bcs_hot. A vss strip in TopMetal1 now screens the two plates, and C4 is back in its column. The extraction then gives 95.7 fF on each x (19.8 fF of it to sp, from the extra fingers), 37.4 fF on sp, 32.5 fF on inp, 79.3 fF on g1p and 66.9 fF on g3p. At ss_hot the core bench reads 612.7 fF at the pin and the ac bench 17.25 dB of least gain with an S11 of -9.54 dB. At the ff_bcs_hot crossing the pin reads 700.9 fF, against 704.4 fF without the screen.
